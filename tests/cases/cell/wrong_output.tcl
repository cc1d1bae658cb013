name wrong_output
inputs {A B}
outputs {Y}
function {Z {!(A|B)}}
support 0
