* operating point @CORNER@
option temp=@TEMP@
option gmin=1e-12 abstol=1e-12
alter @vvpwr[dc] = @VDD@
alter @vvpb[dc] = @VDD@
