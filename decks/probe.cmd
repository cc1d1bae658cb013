* first estimate of the @EDGE@ edge, with a coarse step
alter @@SOURCE@[pwl] = [ 0 @FROM@ @RAMP@ @FROM@ @RAMP2@ @TO@ ]
tran @PROBESTEP@ @PROBESTOP@ 0 @PROBESTEP@
let delay = -999
let slew = -999
meas tran delay trig v(@PIN@) val=@INLEVEL@ @INEDGE@=1 targ v(@OUT@) val=@OUTLEVEL@ @EDGE@=1
meas tran slew trig v(@OUT@) val=@SLEWFROM@ @EDGE@=1 targ v(@OUT@) val=@SLEWTO@ @EDGE@=1
if delay > -900
  if slew > 0
    let delay = abs(delay)
    if slew > delay
      let delay = slew
    end
    set de_@EDGE@_v = "$&delay"
    set se_@EDGE@_v = "$&slew"
  end
end
destroy all
