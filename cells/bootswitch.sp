* bootswitch: constant-Vgs bootstrapped nmos switch and the boost circuit it is built from

* Off, the boost capacitor charges to VDD and the gate is held at vss. On, its bottom moves to the
* driven side a, so the gate sits VDD above a. No device sees more than VDD: mtop's gate follows
* cbot, and mgc cascodes the pull-down. The pmos on ct have their own well on ct.
.subckt bootgate a g on on_b vdd vss cbw=7u cbl=7u
* 75 fF default, ratio above 0.8 for 2 um of switch gate
xcb   ct cbot cap_cmim w={cbw} l={cbl}
* recharge, 300 fF within the 2.5 ns gap at ss
xmchg ct g vdd ct sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* gate rises within about 1 ns
xmtop g x ct ct sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Inverter with its low rail on cbot, so mtop turns off at once. A pmos gated by g let ct drain
* into the pull-down, and the next edge found the capacitor half charged at ss.
xmxp  x on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmxn  x on cbot vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* bottom to a, boosted
xmbot cbot g a vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* bottom discharge, in series with mchg
xmbotoff cbot on_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pull-down, 8 um of switch gate off 0.9 ns after the edge at ss
xmgc  g vdd ngc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgoff ngc on_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bootgate

* 1 um switch: about 1.8 kohm at ss mid-rail
.subckt bootswitch a b on on_b vdd vss wsw=1u cbw=7u cbl=7u
xbg   a g on on_b vdd vss bootgate cbw={cbw} cbl={cbl}
* minimum L for R_on
xmsw  a g b vss sg13_lv_nmos w={wsw} l=0.13u ng=1 as={wsw*0.34u} ad={wsw*0.34u} ps={2*wsw+0.68u} pd={2*wsw+0.68u}
.ends bootswitch
