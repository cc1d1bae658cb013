* ocvolt direct leakage @CELL@ @CORNER@
@MODELS@
.include "netlist.spice"

xdut @PORTS@ @SUBCKT@
vvpwr vpwr 0 @VDD@
vvpb vpb 0 @VDD@
vvgnd vgnd 0 0
vvnb vnb 0 0
@INPUTS@

.option gmin=1e-15 abstol=1e-16
.control
set num_threads=1
set noaskquit
option temp=@TEMP@
@STATES@
echo "end" >> results.txt
quit
.endc
.end
