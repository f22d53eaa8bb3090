destroy all
@SETUP@
echo thrycap point @INDEX@
tran @TSTEP@ @TSTOP@ uic
@MEASURES@
echo thrycap end @INDEX@
