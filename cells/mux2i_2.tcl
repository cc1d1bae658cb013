name mux2i_2
inputs {A0 A1 S}
outputs {Y}
function {Y {(!A0&!S)|(!A1&S)}}
support 0
