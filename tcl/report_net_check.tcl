read_liberty @KIT_LIBERTY@
read_liberty @LIBERTY@
read_verilog @VERILOG@
link_design net_load
report_net -digits 6 n
puts "net_load end"
