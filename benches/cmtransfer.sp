* opamp1 cmtransfer bench: output common mode against a forced vf

xdut vdd vss inp inn outp outn vcm ibias phi1 phi2 opamp1

* supplies, reference and clocks
vsup vdd 0 {vdd}
vgnd vss 0 0
vvcm vcm 0 {vdd/2}
iref ibias 0 0.5u
vphi1 phi1 0 0
vphi2 phi2 0 {vdd}

* loads
cloadp outp 0 1p
cloadn outn 0 1p

* differential DC loop, input common mode at 0.30 V
einp inp 0 value={0.30 - 0.5*(v(outp)-v(outn))}
einn inn 0 value={0.30 + 0.5*(v(outp)-v(outn))}

* forced CMFB node
* vf is vcentre + 2 mV * sinh(vsweep). A sweep of vcentre with vsweep at 0 steps vf evenly. A sweep
* of vsweep in even steps of 0.01, with vcentre on a crossing found by the even sweep, steps vf by
* 20 uV there and by about 10 mV near 0 V and vdd.
* ngspice solves the first point of each dc command from scratch and every later point from the one
* before, so each fine sweep starts at its own rail to keep the state of its own direction. It stops
* 50 mV past its crossing, because the points beyond bear on neither crossing, and near the far rail
* a 10 mV step left ngspice without a solution at ss_cold_low.
vcentre centre 0 0
vsweep sweep 0 0
bvf xdut.vf 0 v=v(centre) + 2m*sinh(v(sweep))

.control
* Keep ngspice's transient operating point off, so that a point that direct iteration, gmin and
* source stepping cannot reach fails the run instead of standing in for an equilibrium.
optran 1 1 1 0 10u 0

* Allow 500 iterations at each point, because with vf near vdd the outputs sit on the rail and
* the default 100 and 50 leave points of the sweeps at the low-supply crossings unsolved.
option itl1=500 itl2=500
let top = @vsup[dc]
let width = 2m
let grain = 0.01

* find both crossings roughly, in steps of 5 mV
dc vcentre 0 $&top 5m
let cm_error = 0.5*(v(outp)+v(outn)) - v(vcm)
meas dc coarse_up_v when cm_error=0
set coarse_up = $curplot
dc vcentre $&top 0 -5m
let cm_error = 0.5*(v(outp)+v(outn)) - v(vcm)
meas dc coarse_down_v when cm_error=0
set coarse_down = $curplot

* place the fine steps of each sweep on its crossing
setplot const
let centre_up = {$coarse_up}.coarse_up_v
let centre_down = {$coarse_down}.coarse_down_v
let up_from = -ln(centre_up/width + sqrt((centre_up/width)^2 + 1))
let past = 0.5*(50m + (top - centre_up) - abs(50m - (top - centre_up)))
let up_to = ln(past/width + sqrt((past/width)^2 + 1))
let up_step = (up_to - up_from)/ceil((up_to - up_from)/grain)
let down_from = ln((top - centre_down)/width + sqrt(((top - centre_down)/width)^2 + 1))
let past = 0.5*(50m + centre_down - abs(50m - centre_down))
let down_to = -ln(past/width + sqrt((past/width)^2 + 1))
let down_step = (down_to - down_from)/ceil((down_from - down_to)/grain)

* sweep up from 0 V
alter vcentre dc = $&centre_up
dc vsweep $&up_from $&up_to $&up_step
let cm_error = 0.5*(v(outp)+v(outn)) - v(vcm)
let vf_v = v(xdut.vf)
meas dc vf_up_v find vf_v when cm_error=0
set upward = $curplot

* sweep down from vdd
alter vcentre dc = $&centre_down
dc vsweep $&down_from $&down_to $&down_step
let cm_error = 0.5*(v(outp)+v(outn)) - v(vcm)
let vf_v = v(xdut.vf)
meas dc vf_down_v find vf_v when cm_error=0

* print the gap
let vf_gap_mv = ({$upward}.vf_up_v - vf_down_v)*1000
echo "vf_gap_mv = $&vf_gap_mv"
.endc
.end
