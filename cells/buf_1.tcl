name buf_1
inputs {A}
outputs {X}
function {X {A}}
support 1
