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
