#include <gtest/gtest.h>

#include "test_support.h"

#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "netlist/prepare.h"
#include "types.h"
#include "util.h"

using namespace thrycap;
using thrycap::testing::error_of;

namespace {


std::vector<std::string> lines_of(const std::string &text) {
  std::istringstream in(text);
  std::vector<std::string> lines;
  std::string line;
  while (std::getline(in, line)) lines.push_back(line);
  return lines;
}

const char *small_kit = R"(* small kit in the style of asap7sc7p5t_28_R.sp
.subckt PM_INVx1_ASAP7_75t_R%A vss 1 2
c1 1 vss 0.00930028f $X=0.2885 $Y=0.135
r1 1 2 3.48349 $w=1.525e-08 $l=2e-08 $layer=M1 $thickness=3.6e-08 $X=0.243
+ $Y=0.234 $X2=0.243 $Y2=0.214
.ends

.subckt INVx1_ASAP7_75t_R VSS VDD A Y
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.027
M1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071
+ $Y=0.189
x_PM_INVx1_ASAP7_75t_R%A vss A N_M0_g PM_INVx1_ASAP7_75t_R%A
.ends

.subckt PM_BUFx2_ASAP7_75t_R%A vss 1 2
c1 1 vss 0.00445f $X=0.1 $Y=0.2
.ends

.subckt BUFx2_ASAP7_75t_R VSS VDD A
+ Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.125 $Y=0.027
.ends
)";

std::string kit_netlist() {
  std::string root = environment("PDK_ROOT");
  if (root.empty()) throw std::runtime_error("PDK_ROOT is not set");
  return read_text(root + "/asap7/netlist/asap7sc7p5t_28_R.sp");
}

}  // namespace

TEST(PrepareNetlist, RenamesDevicesAndDropsWidth) {
  std::string text = prepare_netlist(small_kit, "INVx1_ASAP7_75t_R");
  EXPECT_NE(text.find("NM0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=2\n"), std::string::npos) << text;
  EXPECT_NE(text.find("NM1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=2\n"), std::string::npos) << text;
  EXPECT_EQ(text.find("W="), std::string::npos) << text;
}

TEST(PrepareNetlist, RemovesNotesAndEmptyContinuations) {
  std::string text = prepare_netlist(small_kit, "INVx1_ASAP7_75t_R");
  EXPECT_EQ(text.find('$'), std::string::npos) << text;
  for (const auto &line : lines_of(text)) EXPECT_NE(trim(line), "+") << text;
}

TEST(PrepareNetlist, TakesParasiticsOfTheCellOnly) {
  std::string text = prepare_netlist(small_kit, "INVx1_ASAP7_75t_R");
  EXPECT_NE(text.find(".subckt PM_INVx1_ASAP7_75t_R%A vss 1 2\n"), std::string::npos) << text;
  EXPECT_NE(text.find("c1 1 vss 0.00930028f\n"), std::string::npos) << text;
  EXPECT_NE(text.find("x_PM_INVx1_ASAP7_75t_R%A vss A N_M0_g PM_INVx1_ASAP7_75t_R%A\n"), std::string::npos) << text;
  EXPECT_EQ(text.find("BUFx2"), std::string::npos) << text;
  EXPECT_EQ(text.find("0.00445f"), std::string::npos) << text;
}

TEST(PrepareNetlist, UnknownCellIsNamed) {
  std::string message = error_of([] { prepare_netlist(small_kit, "nokit"); });
  EXPECT_NE(message.find("nokit"), std::string::npos) << message;
}

TEST(PrepareNetlist, EmptyTextFails) {
  EXPECT_THROW(prepare_netlist("", "INVx1_ASAP7_75t_R"), Error);
}

// resistor floor of 1 milliohm
TEST(ResistorFloor, JustBelowIsRaised) {
  int raised = 0;
  EXPECT_EQ(floor_resistors("r1 1 2 0.00099999\n", &raised), "r1 1 2 0.001\n");
  EXPECT_EQ(raised, 1);
  EXPECT_EQ(floor_resistors("R7 a b 1e-05\n"), "R7 a b 0.001\n");
  EXPECT_EQ(floor_resistors("r2 1 2 0\n"), "r2 1 2 0.001\n");
}

TEST(ResistorFloor, AtAndJustAboveAreKept) {
  int raised = 1;
  const std::string text = "r1 1 2 0.001\nr2 1 2 1m\nr3 1 2 1000u\nr4 1 2 0.00100001\nr5 1 2 3.48349\n";
  EXPECT_EQ(floor_resistors(text, &raised), text);
  EXPECT_EQ(raised, 0);
}

TEST(ResistorFloor, KeepsTrailingParametersAndOtherLines) {
  const std::string text = "* r1 1 2 1e-05\n.subckt PM_X%A vss 1 2\nc1 1 vss 1e-05f\n"
                           "r1 1 2 1e-05 $l=2e-09 $X=0.054\nr2 3 4 1e-05 tc1=0.002\r\n+ $Y=0.2\n.ends\n";
  int raised = 0;
  EXPECT_EQ(floor_resistors(text, &raised), "* r1 1 2 1e-05\n.subckt PM_X%A vss 1 2\nc1 1 vss 1e-05f\n"
                                             "r1 1 2 0.001 $l=2e-09 $X=0.054\nr2 3 4 0.001 tc1=0.002\r\n+ $Y=0.2\n"
                                             ".ends\n");
  EXPECT_EQ(raised, 2);
}

TEST(ResistorFloor, EverySuffixForm) {
  // just below and just above 1 milliohm in each form
  const std::vector<std::pair<std::string, std::string>> forms = {
      {"9.9999e-4", "1.0001e-3"}, {"0.99999m", "1.00001M"},   {"999.99u", "1000.01U"},  {"999990n", "1000010n"},
      {"999990000p", "1000010000p"}, {"999990000000f", "1000010000000F"}, {"9.9999e-7k", "1.0001E-6K"},
      {"9.9999e-10meg", "1.0001e-9MEG"}, {"9.9999e-13g", "1.0001e-12g"}, {".00099999", "+.0010001"}};
  for (const auto &[below, above] : forms) {
    EXPECT_EQ(floor_resistors("r1 1 2 " + below + "\n"), "r1 1 2 0.001\n") << below;
    EXPECT_EQ(floor_resistors("r1 1 2 " + above + "\n"), "r1 1 2 " + above + "\n") << above;
  }
}

TEST(ResistorFloor, SuffixesScaleExactly) {
  EXPECT_EQ(parse_spice_number("1e-05", "r"), 1e-5);
  EXPECT_EQ(parse_spice_number("0.01m", "r"), 1e-5);
  EXPECT_EQ(parse_spice_number("10u", "r"), 1e-5);
  EXPECT_EQ(parse_spice_number("1000u", "r"), 1e-3);
  EXPECT_EQ(parse_spice_number("2.2k", "r"), 2200);
  EXPECT_EQ(parse_spice_number("1.5meg", "r"), 1.5e6);
  EXPECT_EQ(parse_spice_number("1e-2m", "r"), 1e-5);
  EXPECT_EQ(parse_spice_number("-3p", "r"), -3e-12);
}

TEST(ResistorFloor, GarbledValueNamesTheLine) {
  for (const char *line : {"r9 1 2 1e-5x", "r9 1 2 abc", "r9 1 2 1e", "r9 1 2 1..0", "r9 1 2 {rval}",
                           "r9 1 2 1e99999", "r9 1 2 m"}) {
    std::string message = error_of([&] { floor_resistors(std::string("* cell\n") + line + "\n"); });
    EXPECT_NE(message.find(line), std::string::npos) << line << ": " << message;
  }
  std::string message = error_of([] { floor_resistors("r9 1 2\n"); });
  EXPECT_NE(message.find("r9 1 2"), std::string::npos) << message;
}

TEST(ResistorFloor, PreparedNetlistIsFloored) {
  std::string kit = std::string(small_kit) + ".subckt PM_NOKITx1%A vss 1 2\nr1 1 2 1e-05 $l=2e-09\n.ends\n"
                                             ".subckt NOKITx1 VSS VDD A\nr1 A 3 10u\nr2 3 4 2.5\n.ends\n";
  int raised = 0;
  std::string text = prepare_netlist(kit, "NOKITx1", &raised);
  EXPECT_EQ(raised, 2);
  EXPECT_NE(text.find("r1 1 2 0.001\n"), std::string::npos) << text;
  EXPECT_NE(text.find("r1 A 3 0.001\n"), std::string::npos) << text;
  EXPECT_NE(text.find("r2 3 4 2.5\n"), std::string::npos) << text;

  text = prepare_netlist(small_kit, "INVx1_ASAP7_75t_R", &raised);
  EXPECT_EQ(raised, 0);
  EXPECT_NE(text.find("r1 1 2 3.48349\n"), std::string::npos) << text;
}

TEST(SubcktPorts, ReadsContinuedPortList) {
  EXPECT_EQ(subckt_ports(small_kit, "INVx1_ASAP7_75t_R"), (std::vector<std::string>{"VSS", "VDD", "A", "Y"}));
  EXPECT_EQ(subckt_ports(small_kit, "BUFx2_ASAP7_75t_R"), (std::vector<std::string>{"VSS", "VDD", "A", "Y"}));
}

TEST(SubcktPorts, UnknownCellIsNamed) {
  std::string message = error_of([] { subckt_ports(small_kit, "nokit"); });
  EXPECT_NE(message.find("nokit"), std::string::npos) << message;
}

// kit netlist where it lies
TEST(KitNetlist, FlipFlopIsPrepared) {
  std::string kit = kit_netlist();
  std::string text = prepare_netlist(kit, "DFFHQNx1_ASAP7_75t_R");

  int devices = 0;
  for (const auto &line : lines_of(text)) {
    if (starts_with(line, "NM")) ++devices;
    EXPECT_FALSE(starts_with(line, "M")) << line;
  }
  EXPECT_EQ(devices, 24);
  EXPECT_EQ(text.find("W="), std::string::npos);
  EXPECT_EQ(text.find('$'), std::string::npos);
  EXPECT_NE(text.find(".subckt PM_DFFHQNx1_ASAP7_75t_R%D "), std::string::npos);
}

// measured on asap7sc7p5t_28_R.sp: every join below 1 milliohm in the cell is 1e-05 ohm
TEST(KitNetlist, FlipFlopResistorsRaised) {
  int raised = 0;
  std::string text = prepare_netlist(kit_netlist(), "DFFHQNx1_ASAP7_75t_R", &raised);
  EXPECT_EQ(raised, 3);
  EXPECT_EQ(text.find(" 1e-05"), std::string::npos);
  int again = -1;
  EXPECT_EQ(floor_resistors(text, &again), text);
  EXPECT_EQ(again, 0);
}

TEST(KitNetlist, FlipFlopPorts) {
  std::string kit = kit_netlist();
  EXPECT_EQ(subckt_ports(kit, "DFFHQNx1_ASAP7_75t_R"), (std::vector<std::string>{"VSS", "VDD", "CLK", "D", "QN"}));
}

TEST(KitNetlist, UnknownCellFails) {
  std::string kit = kit_netlist();
  std::string message = error_of([&] { prepare_netlist(kit, "nokit"); });
  EXPECT_NE(message.find("nokit"), std::string::npos) << message;
}

TEST(SubcktNets, PortsAndNetsOfTheCellOnly) {
  std::string text = prepare_netlist(small_kit, "INVx1_ASAP7_75t_R");
  auto nets = subckt_nets(text, "INVx1_ASAP7_75t_R");
  for (const char *net : {"vss", "vdd", "a", "y", "n_m0_g", "n_m1_g"}) EXPECT_EQ(nets.count(net), 1u) << net;

  // nets of a parasitic subcircuit and device parameters are not nets of the cell
  EXPECT_EQ(nets.count("1"), 0u);
  EXPECT_EQ(nets.count("nmos_rvt"), 0u);
  EXPECT_EQ(nets.count("pm_invx1_asap7_75t_r%a"), 0u);
}

TEST(SubcktNets, KitLatchHasItsStorageNode) {
  auto nets = subckt_nets(prepare_netlist(kit_netlist(), "DHLx1_ASAP7_75t_R"), "DHLx1_ASAP7_75t_R");
  EXPECT_EQ(nets.count("n_m3_d"), 1u);
  EXPECT_EQ(nets.count("n_m3_x"), 0u);
}
