switch bench: bootstrapped input switch and vrefn switch on a 1 pF bottom plate

* SUPPLY AND REFERENCE
vsup vdd 0 pwl(0 0 10u {vdd})
vref vrefsrc 0 pwl(0 0 10u {vrefn})
rref vrefsrc ref 100
cref ref 0 10n

* TIMING
.param tstart=12u
.param period={1/fclk}
vperiod nperiod 0 {period}
vstart nstart 0 {tstart}

* INPUT
* 1.15 V in even cycles and 0.35 V in odd ones, changed while the switch is open
vin src 0 pulse(0.35 1.15 {tstart-200n} 2n 2n {period-2n} {2*period})
rin src a 1k

* PHASES
* on is p1d. The vrefn gate is p2d in cycles 2 and 3 of every four, so the
* bootswitch sees full 0.8 V steps in both directions as well as steps from vrefn.
von ondrive 0 pulse(0 {vdd} {tstart} 2n 2n {period/2+1n} {period})
ron ondrive on 100
vref2 refdrive refmid pulse(0 {vdd} {tstart+2.5*period+6n} 2n 2n {period/2-16n} {4*period})
vref3 refmid 0 pulse(0 {vdd} {tstart+3.5*period+6n} 2n 2n {period/2-16n} {4*period})
rrefgate refdrive refgate 100

* SWITCHES AND LOAD
xsw a b on vdd 0 bootswitch
xref b refgate ref 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VGS 0.9 V at slow_cold, 12 ns from 1.15 V
xload b 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Settling to 0.5 mV needs a tighter reltol than the default 1e-3.
.options reltol=1e-4

.control
set num_threads=1
save v(a) v(b) v(on) v(vdd) v(nperiod) v(nstart) v(xsw.top) v(xsw.bottom) v(xsw.gate) v(xsw.control) v(xsw.onb) v(xsw.upmid)
tran 0.1n 21.5u
let period = v(nperiod)[0]
let tstart = v(nstart)[0]
let vb = v(b)
let worst = 0

* BOOTSWITCH SETTLING
* Cycle 0 starts from an empty load and is left out.
let k = 1
while k < 9
  let ton = tstart + k*period + 1n
  let toff = tstart + k*period + period/2
  let tail = (time ge toff - 10n) and (time le toff)
  let final = mean(vb*tail)/mean(tail)
  let window = (time ge ton) and (time le toff)
  let outside = abs(vb - final) gt 0.5m
  let settle = vecmax(time*window*outside) - ton
  if settle > worst
    let worst = settle
  end
  let k = k + 1
end

* VREFN SWITCH SETTLING
* The window closes before the input edge 200 ns ahead of the next on phase, where the off
* bootswitch's a-to-b coupling (3 fF in its layout) kicks the load by about 0.5 mV.
foreach cycle 2 3 6 7
  let ton = tstart + $cycle*period + period/2 + 7n
  let toff = tstart + ($cycle + 1)*period - 210n
  let tail = (time ge toff - 10n) and (time le toff)
  let final = mean(vb*tail)/mean(tail)
  let window = (time ge ton) and (time le toff)
  let outside = abs(vb - final) gt 0.5m
  let settle = vecmax(time*window*outside) - ton
  if settle > worst
    let worst = settle
  end
end

* DEVICE STRESS
* Pointwise maximum over every terminal pair of every device in the bootswitch.
define vmax(x, y) x + (y - x)*(y gt x)
let stress = abs(v(a)-v(xsw.gate))
let stress = vmax(stress, abs(v(a)-v(b)))
let stress = vmax(stress, abs(v(a)-v(xsw.bottom)))
let stress = vmax(stress, abs(v(b)-v(xsw.gate)))
let stress = vmax(stress, abs(v(xsw.bottom)-v(xsw.gate)))
let stress = vmax(stress, abs(v(b)-v(xsw.bottom)))
let stress = vmax(stress, abs(v(xsw.bottom)))
let stress = vmax(stress, abs(v(xsw.bottom)-v(xsw.top)))
let stress = vmax(stress, abs(v(xsw.gate)-v(xsw.top)))
let stress = vmax(stress, abs(v(xsw.top)-v(vdd)))
let stress = vmax(stress, abs(v(xsw.gate)-v(vdd)))
let stress = vmax(stress, abs(v(xsw.bottom)-v(xsw.onb)))
let stress = vmax(stress, abs(v(xsw.onb)))
let stress = vmax(stress, abs(v(xsw.control)-v(xsw.gate)))
let stress = vmax(stress, abs(v(xsw.control)-v(xsw.top)))
let stress = vmax(stress, abs(v(xsw.bottom)-v(xsw.control)))
let stress = vmax(stress, abs(v(xsw.control)-v(on)))
let stress = vmax(stress, abs(v(xsw.control)-v(xsw.upmid)))
let stress = vmax(stress, abs(v(xsw.control)-v(vdd)))
let stress = vmax(stress, abs(v(on)-v(xsw.upmid)))
let stress = vmax(stress, abs(v(on)-v(vdd)))
let stress = vmax(stress, abs(v(xsw.upmid)-v(vdd)))
let stress = vmax(stress, abs(v(xsw.bottom)-v(xsw.upmid)))
let stress = vmax(stress, abs(v(xsw.bottom)-v(vdd)))
let stress = vmax(stress, abs(v(xsw.control)))
let stress = vmax(stress, abs(v(xsw.bottom)-v(on)))
let stress = vmax(stress, abs(v(on)))
let stress = vmax(stress, abs(v(on)-v(xsw.onb)))
let stress = vmax(stress, abs(v(xsw.onb)-v(vdd)))

let settle_ns = worst*1e9
let max_device_v = vecmax(stress)
echo "settle_ns = $&settle_ns"
echo "max_device_v = $&max_device_v"
.endc
.end
