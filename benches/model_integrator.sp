* Crovane model fit: integrator gm, Cint, Rz, offset and output limits, both ranges

* The run script sets vin (the detector's settled level) and vbal.
vsup vdd 0 {vdd}
vref refsrc 0 2.0
rref refsrc ref 1k
rrange range 0 1k
xladder vdd 0 ref rangein vtia vcm vset crovane_ladder
xbias vdd 0 ib_tia ib_servo ib_det ib_int crovane_bias
rtia ib_tia 0 500k
rservo ib_servo 0 5meg
rdet ib_det 0 5meg

* RANGE low (150 mV range) while vsel is 0, at VDD (500 mV range) while it is 1
vsel sel 0 0
brange rangesrc 0 v = v(sel)*v(vdd)
rrangein rangesrc rangein 1k
rrangeint rangesrc rangeint 1k

* INP and INN on the detector's level. INN sits vdiff below it, so INP - INN = vdiff.
vinp inp 0 dc {vin} ac 1
vinn inn 0 dc {vin}
vdiff inn innpin dc 0
* OUT held at vbal (plus vlift) through rhold, or through 1 GH (a short at DC only);
* each path is opened by setting its resistor to 1e15
vhold hold 0 dc {vbal}
vlift lift hold dc 0
rhold lift out 1m
vhold2 hold2 0 dc {vbal}
rlink hold2 hold3 1m
lhold hold3 out 1g

xdut vdd 0 inp innpin out vtia rangeint ib_int crovane_integrator
* the triode gate's own wire load
xw4 out 0 cparasitic c=20f

.control
set num_threads=1
foreach r 0 1
  alter vsel dc = $r

  * OUT held: offset current, edge, transconductance, tail current both ways
  alter rhold = 1m
  alter rlink = 1e15
  alter vdiff dc = 0
  op
  let iout = i(vhold)
  let edge = v(xdut.edge)
  print iout edge

  * the same 80 mV higher, where the clamp and limit leak more
  alter vlift dc = 0.08
  op
  let iout2 = i(vhold)
  print iout2
  alter vlift dc = 0
  ac lin 1 1k 1k
  let gm = mag(i(vhold)/v(inp))
  print gm
  alter vdiff dc = 0.5
  op
  let isource = i(vhold)
  print isource
  alter vdiff dc = -0.5
  op
  let isink = i(vhold)
  print isink

  * OUT free at AC only: Cint from z, Rz from the drop to OUT
  alter rhold = 1e15
  alter rlink = 1m
  alter vdiff dc = 0
  ac lin 1 1k 1k
  let hz = mag(v(xdut.z)/v(inp))
  let hzout = mag((v(out) - v(xdut.z))/v(inp))
  print hz hzout

  * OUT free: output limits
  alter rlink = 1e15
  alter vdiff dc = 0.5
  op
  let vhigh = v(out)
  let zhigh = v(xdut.z)
  print vhigh zhigh
  alter vdiff dc = -0.5
  op
  let vlow = v(out)
  let zlow = v(xdut.z)
  print vlow zlow
end
.endc
.end
