* Off-current of narrow and wider nMOS at Vgs of 0, at Vds of 1.2 V and 0.2 V (make currents)
.param vds=1.2
Vd dn 0 {vds}
XA dn 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XB dn 0 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
XC dn 0 0 0 sg13_lv_nmos w=0.15u l=0.5u ng=1
XD dn 0 0 0 sg13_lv_nmos w=0.6u l=0.5u ng=1
.control
foreach v 1.2 0.2
  alterparam vds=$v
  reset
  op
  echo "vds=$v $&@n.xa.nsg13_lv_nmos[ids] $&@n.xb.nsg13_lv_nmos[ids] $&@n.xc.nsg13_lv_nmos[ids] $&@n.xd.nsg13_lv_nmos[ids]"
end
.endc
.end
