name no_support
inputs {A B}
outputs {Y}
function {Y {!(A|B)}}
