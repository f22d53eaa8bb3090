destroy all
@SETUP@
echo thrycap point @INDEX@ @LABEL@
tran @TSTEP@ @TSTOP@ 0 @TMAX@ uic
rusage traniter tranpoints
@MEASURES@
echo thrycap end @INDEX@
