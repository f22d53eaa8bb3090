destroy all
@SETUP@
echo thrycap point @INDEX@ @LABEL@
tran @TSTEP@ @TSTOP@ 0 @TMAX@ uic
@MEASURES@
echo thrycap end @INDEX@
