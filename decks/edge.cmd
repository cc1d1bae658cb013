set factor = 1
@TRY@
if bad > 0
  set factor = 4
@TRY@
end
meas tran qp integ i(vvpwr) from=$t0v to=$tendv
meas tran qb integ i(vvpb) from=$t0v to=$tendv
let late = $tendv - 0.2*($tendv - $t0rv)
set latev = "$&late"
meas tran ip avg i(vvpwr) from=$latev to=$tendv
meas tran ib avg i(vvpb) from=$latev to=$tendv
meas tran qi integ i(@SOURCE@) from=$t0v to=$tendv
let energy = @VDD@*((ip + ib)*($tendv - $t0v) - qp - qb) - @LOADENERGY@
let charge = @SIGN@qi/@VDD@
set result@N@ = "@EDGE@_bad $&bad @EDGE@_tries $factor cell_@EDGE@ $&delay @EDGE@_transition $&slew @EDGE@_energy $&energy cap_@INEDGE@ $&charge"
if bad = 0
  let delay = abs(delay)
  if slew > delay
    let delay = slew
  end
  set de_@EDGE@_v = "$&delay"
  set se_@EDGE@_v = "$&slew"
end
destroy all
