* ebp_xdfrbpq_1 holding Q at 0 after RESET_B is released with CLK high and with CLK low, each after a CLK edge that stored 1
.param slew=0.0966n
* RESET_B moves at the kit's fastest slew, whose edge couples most into sb and Q.
.param reset_slew=0.0186n
* The ramps are linear, so a 0 % to 100 % time is the 20 % to 80 % time over 0.6.
.param ramp={slew/0.6}
.param reset_ramp={reset_slew/0.6}

* CLOCK TIMES
* CLK rises at 1, 9 and 17 ns and falls at 5 and 13 ns, each time the ramp's 50 % point. A = 1 and B = 0
* throughout, so every rise stores 1. Each case clears Q after the rise at 1 ns and releases RESET_B with
* CLK high or low. Q is judged from the start of the release until the start of the next rise, and must
* be back at 1 settle after that rise, which shows that the data would have stored 1 all along.
.param rise1=1n
.param fall1=5n
.param rise2=9n
.param fall2=13n
.param rise3=17n
.param settle=1.5n
.param stop={rise3+settle+0.2n}

* CASES: RESET_B FALLS AT clear, RISES AT release
* hh: cleared and released in the high phase after the rise at 1 ns.
* hl: cleared in that high phase, released in the low phase that follows.
* ll: cleared and released in the low phase after the fall at 5 ns.
* lh: cleared in that low phase and held through the rise at 9 ns, released in the high phase after it.
.param clear_hh=2n
.param release_hh=4n
.param clear_hl=2n
.param release_hl=7n
.param clear_ll=6n
.param release_ll=8n
.param clear_lh=6n
.param release_lh=11n
.param open_hh={release_hh-reset_ramp/2}
.param open_hl={release_hl-reset_ramp/2}
.param open_ll={release_ll-reset_ramp/2}
.param open_lh={release_lh-reset_ramp/2}
.param shut_hh={rise2-ramp/2}
.param shut_hl={rise2-ramp/2}
.param shut_ll={rise2-ramp/2}
.param shut_lh={rise3-ramp/2}
.param stored_hh={clear_hh-reset_ramp}
.param stored_hl={clear_hl-reset_ramp}
.param stored_ll={clear_ll-reset_ramp}
.param stored_lh={clear_lh-reset_ramp}
.param taken_hh={rise2+settle}
.param taken_hl={rise2+settle}
.param taken_ll={rise2+settle}
.param taken_lh={rise3+settle}
.csparam vdd={vdd}
.csparam stop={stop}
.csparam open_hh={open_hh}
.csparam open_hl={open_hl}
.csparam open_ll={open_ll}
.csparam open_lh={open_lh}
.csparam shut_hh={shut_hh}
.csparam shut_hl={shut_hl}
.csparam shut_ll={shut_ll}
.csparam shut_lh={shut_lh}
.csparam stored_hh={stored_hh}
.csparam stored_hl={stored_hl}
.csparam stored_ll={stored_ll}
.csparam stored_lh={stored_lh}
.csparam taken_hh={taken_hh}
.csparam taken_hl={taken_hl}
.csparam taken_ll={taken_ll}
.csparam taken_lh={taken_lh}

* SUPPLY AND CLOCK
VDD vpwr 0 {vdd}
VHIGH high 0 {vdd}
VCLK clk 0 PWL(0 0 {rise1-ramp/2} 0 {rise1+ramp/2} {vdd} {fall1-ramp/2} {vdd} {fall1+ramp/2} 0
+ {rise2-ramp/2} 0 {rise2+ramp/2} {vdd} {fall2-ramp/2} {vdd} {fall2+ramp/2} 0 {rise3-ramp/2} 0 {rise3+ramp/2} {vdd})

* RESET_B OF EACH CASE
VRST_HH rst_hh 0 PWL(0 {vdd} {clear_hh-reset_ramp/2} {vdd} {clear_hh+reset_ramp/2} 0
+ {release_hh-reset_ramp/2} 0 {release_hh+reset_ramp/2} {vdd})
VRST_HL rst_hl 0 PWL(0 {vdd} {clear_hl-reset_ramp/2} {vdd} {clear_hl+reset_ramp/2} 0
+ {release_hl-reset_ramp/2} 0 {release_hl+reset_ramp/2} {vdd})
VRST_LL rst_ll 0 PWL(0 {vdd} {clear_ll-reset_ramp/2} {vdd} {clear_ll+reset_ramp/2} 0
+ {release_ll-reset_ramp/2} 0 {release_ll+reset_ramp/2} {vdd})
VRST_LH rst_lh 0 PWL(0 {vdd} {clear_lh-reset_ramp/2} {vdd} {clear_lh+reset_ramp/2} 0
+ {release_lh-reset_ramp/2} 0 {release_lh+reset_ramp/2} {vdd})

* FLIP-FLOPS
* Q is left unloaded, where a glitch at sb reaches it least filtered.
XHH q_hh high 0 clk rst_hh vpwr 0 ebp_xdfrbpq_1
XHL q_hl high 0 clk rst_hl vpwr 0 ebp_xdfrbpq_1
XLL q_ll high 0 clk rst_ll vpwr 0 ebp_xdfrbpq_1
XLH q_lh high 0 clk rst_lh vpwr 0 ebp_xdfrbpq_1

.control
set num_threads=1
tran 2p $&stop 0 5p
* wider is the larger of two values.
define wider(a, b) (a + b + abs(a - b))/2
let worst = 0
let counted = 0
let missed = 0

* EXCURSIONS
* Each is the highest Q between the release and the next rise, as a share of VDD. Q must have been at 1
* before the clear and must be at 1 again after the next rise, or the case has not tested a stored 1 and
* the figure is held back. A measure that fails leaves its case out of counted, and the figure is then not
* printed.
foreach case hh hl ll lh
  let from = open_{$case}
  let to = shut_{$case}
  let before = stored_{$case}
  let after = taken_{$case}
  meas tran q_top_{$case} max v(q_{$case}) from=$&from to=$&to
  meas tran q_stored_{$case} find v(q_{$case}) at=$&before
  meas tran q_taken_{$case} find v(q_{$case}) at=$&after
  let top_{$case} = q_top_{$case}/vdd
  let stored_share_{$case} = q_stored_{$case}/vdd
  let taken_share_{$case} = q_taken_{$case}/vdd
  let counted = counted + length(top_{$case}) + length(stored_share_{$case}) + length(taken_share_{$case})
  let missed = wider(missed, 1 - stored_share_{$case})
  let missed = wider(missed, 1 - taken_share_{$case})
  let worst = wider(worst, top_{$case})
  let case_top = top_{$case}
  let case_stored = stored_share_{$case}
  let case_taken = taken_share_{$case}
  echo "slice_reset: case $case top $&case_top VDD, Q before the clear $&case_stored VDD, after the next rise $&case_taken VDD"
end

* FIGURE
* Q below the VSS rail counts as no excursion, so the figure is never below 0.
if counted = 12
  if missed < 0.1
    let q_excursion = worst
    print q_excursion
  else
    echo "slice_reset: Q was off 1 before a clear or after the next rise by $&missed VDD"
  end
else
  echo "slice_reset: $&counted of 12 case figures measured"
end
.endc
