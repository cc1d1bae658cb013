name nor3_1
inputs {A B C}
outputs {Y}
function {Y {!(A|B|C)}}
support 0
