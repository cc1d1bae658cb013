name a222oi_1
inputs {A1 A2 B1 B2 C1 C2}
outputs {Y}
function {Y {!((A1&A2)|(B1&B2)|(C1&C2))}}
support 0
