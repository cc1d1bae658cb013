* ocvolt @CELL@ @PROCESS@ @PURPOSE@
@MODELS@
.include "netlist.spice"

xdut @PORTS@ @SUBCKT@
vvpwr vpwr 0 @VDD@
vvpb vpb 0 @VDD@
vvgnd vgnd 0 0
vvnb vnb 0 0
@INPUTS@
@LOADS@

.option reltol=1e-4 trtol=1 chgtol=1e-16
.control
set num_threads=1
set noaskquit
@BODY@
echo "end" >> results.txt
quit
.endc
.end
