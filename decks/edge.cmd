set factor = 1
@TRY@
if bad > 0
  set factor = 4
@TRY@
end
* charge of the edge: from the ramp's start to the later of the ramp's end and five output slews past
* the output's threshold, since a slow ramp into a fast output is still charging the input and the
* first stage when the output has settled
let cross = -999
meas tran cross when v(@OUT@)=@OUTLEVEL@ @EDGE@=1
let stop = cross + 5*slew
if stop < $t0rv
  let stop = $t0rv
end
if cross < 0
  let stop = $tendv
end
if stop > $tendv
  let stop = $tendv
end
set stopv = "$&stop"
meas tran qp integ i(vvpwr) from=$t0v to=$stopv
meas tran qb integ i(vvpb) from=$t0v to=$stopv
meas tran qi integ i(@SOURCE@) from=$t0v to=$stopv
let charge = @SIGN@qi/@VDD@
set chargev = "$&charge"
set supplyv = "$&qp $&qb"
set result@N@ = "@EDGE@_bad $&bad @EDGE@_tries $factor cell_@EDGE@ $&delay @EDGE@_transition $&slew"
if bad = 0
  let delay = abs(delay)
  if slew > delay
    let delay = slew
  end
  set de_@EDGE@_v = "$&delay"
  set se_@EDGE@_v = "$&slew"
end
* leakage of the state after the edge, from its operating point
alter @@SOURCE@[pwl] = [ 0 @TO@ 1 @TO@ ]
op
let drawn = 0
foreach part $supplyv
  let drawn = drawn + $part
end
let energy = @VDD@*((i(vvpwr) + i(vvpb))*($stopv - $t0v) - drawn) - @LOADENERGY@
set result@N@ = "$result@N@ @EDGE@_energy $&energy cap_@INEDGE@ $chargev"
destroy all
