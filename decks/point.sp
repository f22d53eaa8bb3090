destroy all
@SETUP@
echo thrycap point @INDEX@ @LABEL@
tran @TSTEP@ @TSTOP@ 0 @TMAX@ uic
rusage traniter tranpoints
let @POINT_VECTOR@ = 0 * time + @INDEX@
write @RAW@ @VECTORS@
@MEASURES@
echo thrycap end @INDEX@
