* thrycap timed path @CORNER@ @LOAD@
@SETUP@
.include @NETLIST@
.options @OPTIONS@

@INSTANCES@

vvss vss 0 0
vvdd vdd 0 pwl(0 0 @SUPPLY_RAMP@ {vdd})
@SOURCES@
.end
