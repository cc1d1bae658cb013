* @KEY@
@STATE@
option gmin=1e-15 abstol=1e-16
op
let ipwr = i(vvpwr)
let ipb = i(vvpb)
let ignd = i(vvgnd)
let inb = i(vvnb)
@INPUTCURRENTS@
let igate = @GATE@
let ijunction = @JUNCTION@
echo "leakage @KEY@ vpwr $&ipwr vpb $&ipb vgnd $&ignd vnb $&inb @INPUTECHO@ gate $&igate junction $&ijunction" >> results.txt
