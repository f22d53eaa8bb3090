destroy all
@SETUP@
echo thrycap point @INDEX@ @LABEL@
tran @TSTEP@ @TSTOP@ uic
@MEASURES@
echo thrycap end @INDEX@
