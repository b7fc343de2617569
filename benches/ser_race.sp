* ebp_ser2_1 holding Q while an input flips in the high phase of CLK, at the kit's fastest and slowest CLK slews
.param fast=0.0186n
.param slow=2.5074n
* The ramps are linear, so a 0 % to 100 % time is the 20 % to 80 % time over 0.6.
.param ramp_fast={fast/0.6}
.param ramp_slow={slow/0.6}
* D0 and S flip at the fastest slew, whose edge couples most into Q.
.param edge={fast/0.6}

* CLOCK TIMES
* CLK rises at start, stays high for high after its ramp, falls, and rises again low after the fall's ramp.
* The input flips halfway between the 50 % points of the first rise and the fall. Q is judged from the
* start of the flip until the second rise begins, and must be at the new level settle after that rise.
.param start=1n
.param high=4n
.param low=3n
.param settle=1.5n
.param flip_fast={start+ramp_fast+high/2}
.param flip_slow={start+ramp_slow+high/2}
.param open_fast={flip_fast-edge/2}
.param open_slow={flip_slow-edge/2}
.param next_fast={start+2*ramp_fast+high+low}
.param next_slow={start+2*ramp_slow+high+low}
.param taken_fast={next_fast+ramp_fast+settle}
.param taken_slow={next_slow+ramp_slow+settle}
.param stop={taken_slow+0.2n}
.csparam vdd={vdd}
.csparam open_fast={open_fast}
.csparam open_slow={open_slow}
.csparam next_fast={next_fast}
.csparam next_slow={next_slow}
.csparam taken_fast={taken_fast}
.csparam taken_slow={taken_slow}
.csparam stop={stop}

* SUPPLY
VDD vpwr 0 {vdd}
VHIGH high 0 {vdd}

* FAST CLOCK AND FLIPS
VCLK_FAST clk_fast 0 PWL(0 0 {start} 0 {start+ramp_fast} {vdd} {start+ramp_fast+high} {vdd}
+ {start+2*ramp_fast+high} 0 {next_fast} 0 {next_fast+ramp_fast} {vdd})
VUP_FAST up_fast 0 PWL(0 0 {flip_fast-edge/2} 0 {flip_fast+edge/2} {vdd})
VDOWN_FAST down_fast 0 PWL(0 {vdd} {flip_fast-edge/2} {vdd} {flip_fast+edge/2} 0)

* SLOW CLOCK AND FLIPS
VCLK_SLOW clk_slow 0 PWL(0 0 {start} 0 {start+ramp_slow} {vdd} {start+ramp_slow+high} {vdd}
+ {start+2*ramp_slow+high} 0 {next_slow} 0 {next_slow+ramp_slow} {vdd})
VUP_SLOW up_slow 0 PWL(0 0 {flip_slow-edge/2} 0 {flip_slow+edge/2} {vdd})
VDOWN_SLOW down_slow 0 PWL(0 {vdd} {flip_slow-edge/2} {vdd} {flip_slow+edge/2} 0)

* FAST CLOCK, Q STORED LOW
* Q is left unloaded, where a glitch at sb reaches it least filtered.
XFAST_D0_RISE_D1_0 q_fast_d0_rise_d1_0 up_fast 0 0 clk_fast vpwr 0 ebp_ser2_1
XFAST_D0_RISE_D1_1 q_fast_d0_rise_d1_1 up_fast high 0 clk_fast vpwr 0 ebp_ser2_1
XFAST_S_RISE_01 q_fast_s_rise_01 0 high up_fast clk_fast vpwr 0 ebp_ser2_1
XFAST_S_FALL_10 q_fast_s_fall_10 high 0 down_fast clk_fast vpwr 0 ebp_ser2_1

* FAST CLOCK, Q STORED HIGH
XFAST_D0_FALL_D1_0 q_fast_d0_fall_d1_0 down_fast 0 0 clk_fast vpwr 0 ebp_ser2_1
XFAST_D0_FALL_D1_1 q_fast_d0_fall_d1_1 down_fast high 0 clk_fast vpwr 0 ebp_ser2_1
XFAST_S_RISE_10 q_fast_s_rise_10 high 0 up_fast clk_fast vpwr 0 ebp_ser2_1
XFAST_S_FALL_01 q_fast_s_fall_01 0 high down_fast clk_fast vpwr 0 ebp_ser2_1

* SLOW CLOCK, Q STORED LOW
XSLOW_D0_RISE_D1_0 q_slow_d0_rise_d1_0 up_slow 0 0 clk_slow vpwr 0 ebp_ser2_1
XSLOW_D0_RISE_D1_1 q_slow_d0_rise_d1_1 up_slow high 0 clk_slow vpwr 0 ebp_ser2_1
XSLOW_S_RISE_01 q_slow_s_rise_01 0 high up_slow clk_slow vpwr 0 ebp_ser2_1
XSLOW_S_FALL_10 q_slow_s_fall_10 high 0 down_slow clk_slow vpwr 0 ebp_ser2_1

* SLOW CLOCK, Q STORED HIGH
XSLOW_D0_FALL_D1_0 q_slow_d0_fall_d1_0 down_slow 0 0 clk_slow vpwr 0 ebp_ser2_1
XSLOW_D0_FALL_D1_1 q_slow_d0_fall_d1_1 down_slow high 0 clk_slow vpwr 0 ebp_ser2_1
XSLOW_S_RISE_10 q_slow_s_rise_10 high 0 up_slow clk_slow vpwr 0 ebp_ser2_1
XSLOW_S_FALL_01 q_slow_s_fall_01 0 high down_slow clk_slow vpwr 0 ebp_ser2_1

.control
set num_threads=1
* A largest step of 5 ps keeps each excursion within 2 % of a run at 2.5 ps.
tran 2p $&stop 0 5p
* wider is the larger of two values.
define wider(a, b) (a + b + abs(a - b))/2
let q_excursion = 0
let sa_excursion = 0
let q_stray = 0
let counted = 0

* EXCURSIONS
* Each is the largest distance from the stored rail, as a share of VDD, in either direction. A measure
* that fails leaves its case out of counted, and the figure is then not printed. A min or max whose window
* lies past the end of the run reads 0 without failing, so each window ends before taken, whose find fails.
foreach slew fast slow
  let q_excursion_{$slew} = 0
  let sa_excursion_{$slew} = 0
  let open = open_{$slew}
  let shut = next_{$slew}
  let taken = taken_{$slew}
  foreach stored 0 1
    if $stored = 0
      set cases = ( d0_rise_d1_0 d0_rise_d1_1 s_rise_01 s_fall_10 )
    else
      set cases = ( d0_fall_d1_0 d0_fall_d1_1 s_rise_10 s_fall_01 )
    end
    let rail = $stored*vdd
    foreach case $cases
      meas tran q_low_{$slew}_{$case} min v(q_{$slew}_{$case}) from=$&open to=$&shut
      meas tran q_high_{$slew}_{$case} max v(q_{$slew}_{$case}) from=$&open to=$&shut
      meas tran q_new_{$slew}_{$case} find v(q_{$slew}_{$case}) at=$&taken
      meas tran sa_low_{$slew}_{$case} min v(x{$slew}_{$case}.sa) from=$&open to=$&shut
      meas tran sa_high_{$slew}_{$case} max v(x{$slew}_{$case}.sa) from=$&open to=$&shut
      let excursion_{$slew}_{$case} = wider(abs(q_low_{$slew}_{$case} - rail), abs(q_high_{$slew}_{$case} - rail))/vdd
      let slave_{$slew}_{$case} = wider(abs(sa_low_{$slew}_{$case} - rail), abs(sa_high_{$slew}_{$case} - rail))/vdd
      let stray_{$slew}_{$case} = abs(q_new_{$slew}_{$case} - (vdd - rail))/vdd
      print excursion_{$slew}_{$case} slave_{$slew}_{$case} stray_{$slew}_{$case}
      let q_excursion_{$slew} = wider(q_excursion_{$slew}, excursion_{$slew}_{$case})
      let sa_excursion_{$slew} = wider(sa_excursion_{$slew}, slave_{$slew}_{$case})
      let q_stray = wider(q_stray, stray_{$slew}_{$case})
      let counted = counted + length(excursion_{$slew}_{$case}) + length(slave_{$slew}_{$case}) + length(stray_{$slew}_{$case})
    end
  end
  let q_excursion = wider(q_excursion, q_excursion_{$slew})
  let sa_excursion = wider(sa_excursion, sa_excursion_{$slew})
end

* FIGURE
* A case whose Q is not at the new level after the second rise has not tested a flip, so the figure is
* then held back as well.
if counted = 48
  if q_stray < 0.1
    print q_excursion_fast q_excursion_slow sa_excursion_fast sa_excursion_slow q_stray
    print q_excursion sa_excursion
  else
    echo "ser_race: Q missed the new level after the second rise by $&q_stray VDD"
  end
else
  echo "ser_race: $&counted of 48 case figures measured"
end
.endc
