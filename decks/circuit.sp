* thrycap @NAME@ @CORNER@ @OPTION_SET@
@INCLUDES@
.options @OPTIONS@

xdut @PORTS@ @CELL@

vvss vss 0 0
vvdd vdd 0 pwl(0 0 @SUPPLY_RAMP@ {vdd})
@SOURCES@
.end
