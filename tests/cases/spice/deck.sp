* deck that the fake ngspice answers with a prepared output
.include sg13g2_stdcell.spice
.csparam vdd={vdd}
VDD vpwr 0 {vdd}
R1 vpwr 0 1k
.control
set num_threads=1
op
print xn_high xn_write
.endc
.end
