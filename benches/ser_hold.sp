* ebp_ser2_1 hold of D0 and S falling at the fastest slews and of D1 rising under the slowest CLK, searched to 0.1 ps
.include sg13g2_stdcell.spice
.param data_slew=0.0186n
.param store_slew=0.0186n
* The ramps are linear, so a 0 % to 100 % time is the 20 % to 80 % time over 0.6.
.param data_ramp={data_slew/0.6}
.param store_ramp={store_slew/0.6}
.param load=23.4f
* A 1 ps step, with the CLK ramp starting 1.3 ps after 3.5 ns. With the ramp on 3.5 ns, or with a 2 ps step,
* ngspice stopped at the end of the slow CLK ramp with a time step too small.
.option method=gear
.csparam vdd={vdd}

* TIMES
* A fast CLK pulse at 0.5 to 1 ns stores the data's first levels, the data take their second levels at
* 1.5 ns, and the CLK rise whose ramp starts near 3.5 ns stores them. The moving pin then takes its third
* level hold after that rise, 50 % to 50 %, and the rise must still have stored the second levels' Q.
* The data settle 2 ns before the ramp. With 0.5 ns, under twice the setup at ss and 125 C, D0's hold came
* out 11 ps larger.
.param clock_ramp=0.031n
.param edge={3.5013n+clock_ramp/2}
.param hold=0
.param d0_first=0
.param d0_second=0
.param d0_third=0
.param d1_first=0
.param d1_second=0
.param d1_third=0
.param s_first=0
.param s_second=0
.param s_third=0

* SOURCES
VDD vpwr 0 {vdd}
VCLK clk 0 PWL(0 0 {0.5n-store_ramp/2} 0 {0.5n+store_ramp/2} {vdd} {1n-store_ramp/2} {vdd} {1n+store_ramp/2} 0
+ {edge-clock_ramp/2} 0 {edge+clock_ramp/2} {vdd})
VD0 d0 0 PWL(0 {vdd*d0_first} {1.5n-data_ramp/2} {vdd*d0_first} {1.5n+data_ramp/2} {vdd*d0_second}
+ {edge+hold-data_ramp/2} {vdd*d0_second} {edge+hold+data_ramp/2} {vdd*d0_third})
VD1 d1 0 PWL(0 {vdd*d1_first} {1.5n-data_ramp/2} {vdd*d1_first} {1.5n+data_ramp/2} {vdd*d1_second}
+ {edge+hold-data_ramp/2} {vdd*d1_second} {edge+hold+data_ramp/2} {vdd*d1_third})
VS s 0 PWL(0 {vdd*s_first} {1.5n-data_ramp/2} {vdd*s_first} {1.5n+data_ramp/2} {vdd*s_second}
+ {edge+hold-data_ramp/2} {vdd*s_second} {edge+hold+data_ramp/2} {vdd*s_third})

* SERIALISER
XDUT q d0 d1 s clk vpwr 0 ebp_ser2_1
CLOAD q 0 {load}

.control
set num_threads=1
let half = vdd/2
let high = 0.9*vdd
let low = 0.1*vdd

* CASES
* Each column is one case: its CLK ramp in ns, the three levels of each pin, the level stored at the edge
* and whether Q changes there. The fast ramp is that of a 0.0186 ns slew and the slow one of 2.5074 ns.
compose ramps values 0.031 0.031 0.031 0.031 0.031 0.031 0.031 0.031 4.179 4.179 4.179 4.179
compose d0_firsts values 0 1 0 1 0 0 1 1 0 0 1 1
compose d0_seconds values 1 1 1 1 0 0 1 1 0 0 1 1
compose d0_thirds values 0 0 0 0 0 0 1 1 0 0 1 1
compose d1_firsts values 0 0 1 1 1 1 0 0 1 0 1 0
compose d1_seconds values 0 0 1 1 1 1 0 0 0 0 0 0
compose d1_thirds values 0 0 1 1 1 1 0 0 1 1 1 1
compose s_firsts values 0 0 0 0 0 1 0 1 1 1 1 1
compose s_seconds values 0 0 0 0 1 1 1 1 1 1 1 1
compose s_thirds values 0 0 0 0 0 0 0 0 1 1 1 1
compose storeds values 1 1 1 1 1 1 0 0 0 0 0 0
compose changings values 1 0 1 0 1 0 1 0 1 0 1 0

* SEARCHES
* A hold passes when Q is past half VDD towards the stored level at the check, stays there to the stop
* and ends within a tenth of VDD of its rail. The check is 1.1 times the settled CLK to Q after the edge
* where Q changes, and the edge itself where Q keeps its level. The earliest hold must fail and the latest
* pass, and the hold is then halved to 0.1 ps.
set index = 0
foreach case d0_fall_d1_0_changing d0_fall_d1_0_kept d0_fall_d1_1_changing d0_fall_d1_1_kept s_fall_d0_0_d1_1_changing s_fall_d0_0_d1_1_kept s_fall_d0_1_d1_0_changing s_fall_d0_1_d1_0_kept d1_rise_d0_0_changing d1_rise_d0_0_kept d1_rise_d0_1_changing d1_rise_d0_1_kept
  let value = ramps[$index]*1e-9
  alterparam clock_ramp = $&value
  foreach pin d0 d1 s
    foreach order first second third
      let value = {$pin}_{$order}s[$index]
      alterparam {$pin}_{$order} = $&value
    end
  end
  let stored = storeds[$index]
  let changing = changings[$index]
  let clock_at = 3.5013e-9 + ramps[$index]*0.5e-9
  let finish = clock_at + ramps[$index]*0.5e-9 + 2.5e-9
  let last = finish - 20e-12
  set stored = "$&stored"
  set changing = "$&changing"
  set clock_at = "$&clock_at"
  set finish = "$&finish"
  set last = "$&last"

  * Settled CLK to Q, with the moving pin still after the stop
  alterparam hold = 20e-9
  reset
  tran 1p $finish 0 1p
  set delay = 0
  if $changing
    meas tran settled trig v(clk) val=$&half rise=1 td=1.2n targ v(q) val=$&half cross=1 td=1.2n
    let delay = settled
    set delay = "$&delay"
  end
  destroy all
  let check = $clock_at + 1.1*$delay
  set check = "$&check"

  set earliest = -0.4e-9
  set latest = 0.4e-9
  set low_end = $earliest
  set high_end = $latest
  set step = 0
  set held = 1
  repeat 15
    if $step = 0
      set try = $low_end
    else
      if $step = 1
        set try = $high_end
      else
        let middle = ($low_end + $high_end)/2
        set try = "$&middle"
      end
    end
    alterparam hold = $try
    reset
    tran 1p $finish 0 1p
    meas tran q_check find v(q) at=$check
    meas tran q_least min v(q) from=$check to=$finish
    meas tran q_most max v(q) from=$check to=$finish
    meas tran q_end find v(q) at=$last
    if $stored
      let good = (q_check gt half) & (q_least gt half) & (q_end gt high)
    else
      let good = (q_check lt half) & (q_most lt half) & (q_end lt low)
    end
    set good = "$&good"
    destroy all
    if $step = 0
      if $good
        set held = 0
      end
    else
      if $step = 1
        if $good
        else
          set held = 0
        end
      else
        if $good
          set high_end = $try
        else
          set low_end = $try
        end
      end
    end
    let next = $step + 1
    set step = "$&next"
  end
  if $held
    let found = $high_end*1e9
    echo "hold_$case = $&found"
  else
    echo "ser_hold: the bracket $earliest to $latest s does not hold the hold of $case"
  end
  let next = $index + 1
  set index = "$&next"
end
.endc
