let t0 = @RAMP@
let t0r = t0 + @RAMP@
let tstop = t0r + $factor*(3*$de_@EDGE@_v + 10*$se_@EDGE@_v)
let tmax = $se_@EDGE@_v/15
if tmax < @STEPFLOOR@
  let tmax = @STEPFLOOR@
end
let tend = tstop - tmax
if tmax < 1e-4*tstop
  let tend = 0.9999*tstop
end
set t0v = "$&t0"
set t0rv = "$&t0r"
set tstopv = "$&tstop"
set tmaxv = "$&tmax"
set tendv = "$&tend"
alter @@SOURCE@[pwl] = [ 0 @FROM@ $t0v @FROM@ $t0rv @TO@ ]
tran $tmaxv $tstopv 0 $tmaxv
let delay = -999
let slew = -999
let before = -999
let after = -999
meas tran before find v(@OUT@) at=$t0v
meas tran after find v(@OUT@) at=$tendv
meas tran delay trig v(@PIN@) val=@INLEVEL@ @INEDGE@=1 targ v(@OUT@) val=@OUTLEVEL@ @EDGE@=1
meas tran slew trig v(@OUT@) val=@SLEWFROM@ @EDGE@=1 targ v(@OUT@) val=@SLEWTO@ @EDGE@=1
let bad = (delay lt -900) + (slew lt -900) + (abs(before - @START@) gt @SETTLE@) + (abs(after - @END@) gt @SETTLE@)
