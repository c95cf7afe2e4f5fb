* opamp1 startup bench: output common mode after the supply ramps up from an uncharged cell
* vdd ramps from 0 V in 1 us with the clocks running, and the reference current follows the same ramp
* 0.5 us later. The CMFB runs from its own clocks with no servo. The bench starts five times: from
* every node at 0 V, with vf held at vdd or at 0 V until the supply ramp ends, which precharges the
* CMFB capacitors each way, and with both outputs held at 0 V or at vdd until the supply ramp ends.
* Resistors of 10 MOhm close a differential gain of -1 from a zero input, with the input common mode
* at 0.30 V once the outputs sit at vcm. The outputs are read over the 21st clock cycle after the
* reference current has reached its value.

xdut vdd vss inp inn outp outn vcm ibias phi1 phi2 opamp1

.param tramp=1u tdelay=0.5u hold=0 level=0 outhold=0 outlevel=0

* supply, reference and vcm ramps
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vgnd vss 0 0
evcm vcm 0 value={0.5*v(vdd)}
iref ibias 0 pwl(0 0 {tdelay} 0 {tdelay+tramp} 0.5u)
cloadp outp 0 1p
cloadn outn 0 1p

* non-overlapping clocks, 3.2 MHz, with their level following vdd
vclk1 c1 0 pulse(0 1 10n 1n 1n 134.25n 312.5n)
vclk2 c2 0 pulse(0 1 166.25n 1n 1n 134.25n 312.5n)
ephi1 phi1 0 value={v(c1)*v(vdd)}
ephi2 phi2 0 value={v(c2)*v(vdd)}

* differential gain of -1, input common mode at 0.30 V with the outputs at vdd/2
esrc src 0 value={(0.6 - 0.5*vdd)*v(vdd)/vdd}
rinp src inp 10meg
rinn src inn 10meg
rfbp outn inp 10meg
rfbn outp inn 10meg

* vf held at level*vdd while hold is 1, until the supply ramp ends
vctl ctl 0 pwl(0 {hold} {tramp} {hold} {tramp+10n} 0)
ehold hv 0 value={level*v(vdd)}
shold hv xdut.vf ctl 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=1k roff=1e12

* outp and outn held at outlevel*vdd while outhold is 1, until the supply ramp ends
* Keep ron at 10 Ohm: the output stage drives up to 0.9 mA into a held output, which then moves by less than 10 mV.
vctlout ctlout 0 pwl(0 {outhold} {tramp} {outhold} {tramp+10n} 0)
eholdout hvout 0 value={outlevel*v(vdd)}
sholdp hvout outp ctlout 0 swout
sholdn hvout outn ctlout 0 swout
.model swout sw vt=0.5 vh=0.1 ron=10 roff=1e12

.control
let tend = 0.5u + 1u + 21*312.5n
let tread = tend - 312.5n
* start 1 from 0 V, starts 2 and 3 with vf held at vdd and 0 V, starts 4 and 5 with the outputs held at 0 V and vdd
foreach start 1 2 3 4 5
  if $start = 2
    alterparam hold=1
    alterparam level=1
    reset
  end
  if $start = 3
    alterparam hold=1
    alterparam level=0
    reset
  end
  if $start = 4
    alterparam hold=0
    alterparam outhold=1
    alterparam outlevel=0
    reset
  end
  if $start = 5
    alterparam outhold=1
    alterparam outlevel=1
    reset
  end
  tran 5n $&tend 0 uic
  let cm = (v(outp)+v(outn))/2
  let vdo = v(outp)-v(outn)
  meas tran cm_avg avg cm from=$&tread to=$&tend
  meas tran vd_avg avg vdo from=$&tread to=$&tend
  meas tran vcm_end find v(vcm) at=$&tend
  let cm_error_mv = (cm_avg - vcm_end)*1000
  let vdiff_mv = vd_avg*1000
  echo "start $start: common-mode error $&cm_error_mv mV, differential output $&vdiff_mv mV"
  echo "cm_error_mv = $&cm_error_mv"
  echo "vdiff_mv = $&vdiff_mv"
end
.endc
.end
