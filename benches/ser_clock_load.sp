* ebp_ser2_1 CLK to Q into 0.3 pF at the fastest CLK slew, each edge of Q from a Q settled at the other rail
.include sg13g2_stdcell.spice
.param clock_slew=0.0186n
.param data_slew=0.0966n
* The ramps are linear, so a 0 % to 100 % time is the 20 % to 80 % time over 0.6.
.param clock_ramp={clock_slew/0.6}
.param data_ramp={data_slew/0.6}
.param load=0.3p

* TIMES
* S = 0 throughout. D0 = 0 at the CLK rise at 1 ns, which stores 0 from whatever the operating point
* held, 1 at the rise at 9 ns and 0 at the rise at 17 ns. D0 moves at 5 and 13 ns, while CLK is low.
* Q into 0.3 pF takes about 2 ns to settle, so each rise starts 8 ns after the one before, and Q must be
* within 0.02 VDD of its rail at the start of each measured rise.
.param rise1=1n
.param rise2=9n
.param rise3=17n
.param stop=24n
.csparam vdd={vdd}
.csparam clock_ramp={clock_ramp}
.csparam rise2={rise2}
.csparam rise3={rise3}
.csparam stop={stop}

* SOURCES
VDD vpwr 0 {vdd}
VCLK clk 0 PWL(0 0 {rise1-clock_ramp/2} 0 {rise1+clock_ramp/2} {vdd} {rise1+3n-clock_ramp/2} {vdd}
+ {rise1+3n+clock_ramp/2} 0 {rise2-clock_ramp/2} 0 {rise2+clock_ramp/2} {vdd} {rise2+3n-clock_ramp/2} {vdd}
+ {rise2+3n+clock_ramp/2} 0 {rise3-clock_ramp/2} 0 {rise3+clock_ramp/2} {vdd})
VD0 d0 0 PWL(0 0 {5n-data_ramp/2} 0 {5n+data_ramp/2} {vdd} {13n-data_ramp/2} {vdd} {13n+data_ramp/2} 0)
VD1 d1 0 0
VS s 0 0

* SERIALISER
XDUT q d0 d1 s clk vpwr 0 ebp_ser2_1
CLOAD q 0 {load}

.control
set num_threads=1
tran 1p $&stop 0 2p
let half = vdd/2
let before_rise = rise2 - clock_ramp/2
let before_fall = rise3 - clock_ramp/2
meas tran q_before_rise find v(q) at=$&before_rise
meas tran q_before_fall find v(q) at=$&before_fall
meas tran q_end find v(q) at=$&stop
meas tran rise_delay trig v(clk) val=$&half rise=1 td=8n targ v(q) val=$&half rise=1 td=8n
meas tran fall_delay trig v(clk) val=$&half rise=1 td=16n targ v(q) val=$&half fall=1 td=16n

* FIGURES
* A measured edge that started off its rail is not printed.
let settled = (q_before_rise lt 0.02*vdd) & (q_before_fall gt 0.98*vdd) & (q_end lt 0.02*vdd)
if settled
  let q_rise = rise_delay*1e9
  let q_fall = fall_delay*1e9
  print q_rise q_fall
else
  echo "ser_clock_load: Q was off its rail before a measured rise or at the stop"
end
.endc
