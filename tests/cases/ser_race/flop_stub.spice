* A dip is planted on Q from 7.5 to 7.8 ns, inside the judged window of both CLK slews. dip_low and dip_high
* are its depth as a share of VDD with Q stored low and high, and outward = -1 sends Q past its rail instead.
* The master stops following its input at frozen.
.subckt ebp_ser2_1 Q D0 D1 S CLK VDD VSS dip_low=0 dip_high=0 outward=1 frozen=1
Bselect m VSS V = v(S, VSS) > v(VDD, VSS)/2 ? v(D1, VSS) : v(D0, VSS)

* MASTER, OPEN WHILE CLK IS LOW
Bmaster_gate master_gate VSS V = (v(CLK, VSS) < v(VDD, VSS)/2 && time < frozen) ? 1 : 0
Smaster m ma master_gate VSS ideal
Cmaster ma VSS 10f
Bmaster_out mb VSS V = v(ma, VSS)

* SLAVE, OPEN WHILE CLK IS HIGH
Bslave_gate slave_gate VSS V = v(CLK, VSS) > v(VDD, VSS)/2 ? 1 : 0
Sslave mb sa slave_gate VSS ideal
Cslave sa VSS 10f

* OUTPUT WITH THE DIP
Vdip dip VSS PWL(0 0 7.5n 0 7.55n 1 7.75n 1 7.8n 0)
BQ Q VSS V = v(sa, VSS) + outward*v(dip, VSS)*v(VDD, VSS)*(v(sa, VSS) > v(VDD, VSS)/2 ? -dip_high : dip_low)
.model ideal sw vt=0.5 vh=0 ron=1 roff=1e15
.ends
