name nand2_1
inputs {A B}
outputs {Y}
function {Y {!(A&B)}}
support 1
