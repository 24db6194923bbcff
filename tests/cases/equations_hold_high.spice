* Reference held state for the hold tests: VDDL absent, IN and INB at 0 V, OUT high, VF held at the level
* INB is held at 0 V too. Left floating with OUT high it settles near 40 mV at ss and -40 C on the drain
* leakage of MN4 into its gate. The default gmin of 1 pS carries more than the fA that leak there, so it is cut.
.param vdd=1.2 level=0.2
.option gmin=1e-15
xdut 0 OUT 0 VDDH 0 level_shifter
Cload OUT 0 1f
Vhigh VDDH 0 {vdd}
Vheld xdut.vf 0 {level}
Vinb xdut.inb 0 0
.nodeset v(xdut.q)={vdd} v(xdut.qb)=0
.control
save @n.xdut.xmp4.nsg13_lv_pmos[ide] @n.xdut.xmp6.nsg13_lv_pmos[ige] @n.xdut.xmn6.nsg13_lv_nmos[ide]
+ @n.xdut.xmn12.nsg13_lv_nmos[ide] @n.xdut.xmn7.nsg13_lv_nmos[ige] v(xdut.q) v(xdut.qb) v(xdut.inb)
* 20 ms from the operating point, for the diode and its input node to settle on their fA. PSP gives the
* terminal currents of a pMOS with the signs of an nMOS.
tran 10u 20m
let last = length(time) - 1
let mirrored = @n.xdut.xmp4.nsg13_lv_pmos[ide][last]
let gate = @n.xdut.xmp6.nsg13_lv_pmos[ige][last]
let reset = @n.xdut.xmn6.nsg13_lv_nmos[ide][last]
let leaker = @n.xdut.xmn12.nsg13_lv_nmos[ide][last]
let pull_down_gate = -@n.xdut.xmn7.nsg13_lv_nmos[ige][last]
let q = v(xdut.q)[last]
let qb = v(xdut.qb)[last]
let inb = v(xdut.inb)[last]
print mirrored gate reset leaker pull_down_gate q qb inb
.endc
