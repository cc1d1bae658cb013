name inv_1
inputs {A}
outputs {Y}
function {Y {!A}}
support 1
