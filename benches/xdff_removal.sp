* ebp_xdfrbpq_1 removal of RESET_B after a CLK rise, with RESET_B's slowest ramp and Q watched until it has ended
.include sg13g2_stdcell.spice
.param clock_slew=0.0186n
.param reset_slew=2.5074n
* The ramps are linear, so a 0 % to 100 % time is the 20 % to 80 % time over 0.6.
.param clock_ramp={clock_slew/0.6}
.param reset_ramp={reset_slew/0.6}
.param load=23.4f

* TIMES
* RESET_B is low from the start and rises removal after the CLK rise at edge, 50 % to 50 %. With pulse = 1
* a CLK pulse at 0.5 to 1 ns comes first, under the clear. With a = 1 the data are A = 1, B = 0, and with
* a = 0 they are A = 0, B = 1, so the edge stores 1 unless the clear still holds it. Q is judged from the
* edge until settle after the latest release of the bracket has finished its ramp.
.param edge=5n
.param earliest=-1.5n
.param latest=2n
.param settle=2n
.param stop={edge+latest+reset_ramp/2+settle}
.param removal=0
.param pulse=1
.param a=1
.csparam vdd={vdd}
.csparam edge={edge}
.csparam stop={stop}
.csparam earliest={earliest}
.csparam latest={latest}

* SOURCES
VDD vpwr 0 {vdd}
VCLK clk 0 PWL(0 0 {0.5n-clock_ramp/2} 0 {0.5n+clock_ramp/2} {vdd*pulse} {1n-clock_ramp/2} {vdd*pulse}
+ {1n+clock_ramp/2} 0 {edge-clock_ramp/2} 0 {edge+clock_ramp/2} {vdd})
VRESET reset_b 0 PWL(0 0 {edge+removal-reset_ramp/2} 0 {edge+removal+reset_ramp/2} {vdd})
VA a 0 {vdd*a}
VB b 0 {vdd*(1-a)}

* FLIP-FLOP
XDUT q a b clk reset_b vpwr 0 ebp_xdfrbpq_1
CLOAD q 0 {load}

.control
set num_threads=1
let half = vdd/2
let tenth = vdd/10
let end_time = stop - 20e-12

* SEARCHES
* For each start and data state, the earliest end must fail and the latest must pass, and the removal is
* then halved to 1 ps. A release passes when Q stays under half VDD from the edge and ends under a tenth.
foreach pulse 1 0
  foreach a 1 0
    alterparam pulse = $pulse
    alterparam a = $a
    set low = $&earliest
    set high = $&latest
    set step = 0
    set held = 1
    repeat 14
      if $step = 0
        set try = $low
      else
        if $step = 1
          set try = $high
        else
          let middle = ($low + $high)/2
          set try = "$&middle"
        end
      end
      alterparam removal = $try
      reset
      tran 1p $&stop 0 5p
      meas tran q_top max v(q) from=$&edge to=$&stop
      meas tran q_end find v(q) at=$&end_time
      let good = (q_top lt half) & (q_end lt tenth)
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
            set high = $try
          else
            set low = $try
          end
        end
      end
      let next = $step + 1
      set step = "$&next"
    end
    if $held
      let found = $high*1e9
      echo "removal_{$pulse}_{$a} = $&found"
    else
      echo "xdff_removal: the bracket $&earliest to $&latest s does not hold the removal with pulse = $pulse and a = $a"
    end
  end
end
.endc
