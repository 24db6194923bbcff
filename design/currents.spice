* Drain current per um of width at the first cut's lengths, at Vds of 1.2 V (make currents)
.param vgs=0
Vdn dn 0 1.2
Vgn gn 0 {vgs}
XN13 dn gn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Vdm dm 0 1.2
XN50 dm gn 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
Vsp sp 0 1.2
Vgp gp 0 {1.2-vgs}
Vdp dp 0 0
XP13 dp gp sp sp sg13_lv_pmos w=1u l=0.13u ng=1
Vdq dq 0 0
XP50 dq gp sp sp sg13_lv_pmos w=1u l=0.5u ng=1
.control
foreach v 0 0.35 0.4 1.2
  alterparam vgs=$v
  reset
  op
  echo "vgs=$v $&i(vdn) $&i(vdm) $&i(vdp) $&i(vdq)"
end
.endc
.end
