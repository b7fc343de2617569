* ebp_xor2_1 X rising as A or B falls with the other input at 1, at the fastest slew into 0.001 pF, from a settled xn
.include sg13g2_stdcell.spice
.param slew=0.0186n
* The ramp is linear, so its 0 % to 100 % time is the 20 % to 80 % time over 0.6.
.param ramp={slew/0.6}
.param load=1f

* TIMES
* The moving input rises at 1 ns, which takes X to 0 and leaves xn at VDD less a threshold until the keeper
* lifts it, and falls at 21 ns. At ss and 125 C the keeper takes longer than 0.5 ns, so the fall waits 20 ns.
.param rise=1n
.param fall=21n
.param stop=23n
.csparam vdd={vdd}
.csparam ramp={ramp}
.csparam fall={fall}
.csparam stop={stop}

* SOURCES
VDD vpwr 0 {vdd}
VHIGH high 0 {vdd}
VMOVE move 0 PWL(0 0 {rise-ramp/2} 0 {rise+ramp/2} {vdd} {fall-ramp/2} {vdd} {fall+ramp/2} 0)

* GATES
XA xa move high vpwr 0 ebp_xor2_1
CA xa 0 {load}
XB xb high move vpwr 0 ebp_xor2_1
CB xb 0 {load}

.control
set num_threads=1
tran 1p $&stop 0 5p
let half = vdd/2
let before = fall - ramp/2
meas tran xa_before find v(xa) at=$&before
meas tran xb_before find v(xb) at=$&before
meas tran a_delay trig v(move) val=$&half fall=1 td=10n targ v(xa) val=$&half rise=1 td=10n
meas tran b_delay trig v(move) val=$&half fall=1 td=10n targ v(xb) val=$&half rise=1 td=10n

* FIGURES
* A measured edge that started off its rail is not printed.
let settled = (xa_before lt 0.02*vdd) & (xb_before lt 0.02*vdd)
if settled
  let a_fall_b1 = a_delay*1e9
  let b_fall_a1 = b_delay*1e9
  print a_fall_b1 b_fall_a1
else
  echo "xor_settled: X was off its rail before a measured fall"
end
.endc
