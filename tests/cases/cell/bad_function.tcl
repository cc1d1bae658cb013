name bad_function
inputs {A B}
outputs {Y}
function {Y {!(A|B}}
support 0
