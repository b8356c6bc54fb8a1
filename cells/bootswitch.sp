* bootswitch: constant-Vgs bootstrapped sg13_lv nmos switch with its cap_cmim boost capacitor.
*
*   a     channel side whose voltage the boosted gate follows (the driven side)
*   b     other channel side
*   on    control, active high (full swing from a kit standard cell)
*   on_b  its complement
*
* Two subcircuits in this file:
*   bootgate   a g on on_b vdd vss     the boost circuit alone: drives gate g of one or more
*                                      switch devices whose channels all start at node a
*                                      (mdac_core shares one boost among the switches of one
*                                      control and one driven node, sizing cbw for their gates)
*   bootswitch a b on on_b vdd vss     bootgate + one switch device (the converter's cell)
*
* Off (on = 0): the boost capacitor cb is charged to VDD (top ct through mchg, bottom cbot through
* mbotoff) and the gate g is held at vss through mgc/mgoff.
* On (on = 1): mxn pulls the gate x of mtop down to cbot (mxp holds it at vdd while off), mtop connects ct to g, mbot puts cbot on
* a, so g = V(a) + VDD * cb / (cb + Cg): a constant Vgs over the channel voltage.
* Every gate-source, gate-drain and drain-source voltage stays within VDD: mtop's gate x follows
* cbot (= a) rather than vss, and mgc cascodes the gate pull-down while g sits above VDD.
* The pmos devices on ct have their n-well on ct (drawn as their own well); mxp's is on vdd.

* bootgate: 8 MOSFETs + 1 cap_cmim. The boost capacitor is cbw x cbl: 7 um square (75 fF) keeps
* cb / (cb + Cg + Cpar) above 0.8 for up to about 2 um of switch width with short gate wiring.
* Drawn wiring on g and ct counts with Cg, at about 1 fF per um of switch gate against 15 to 30 fF
* of wire in the drawn core, so a wide switch costs little boost and a long route costs much.
.subckt bootgate a g on on_b vdd vss cbw=7u cbl=7u
xcb   ct cbot cap_cmim w={cbw} l={cbl}
* charges ct to vdd while off (2 um with mbotoff: up to 300 fF within the 2.5 ns gap at ss); gate
* on g, so it shuts itself while g = ct (on)
xmchg ct g vdd ct sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* connects ct to the switch gate while on; 1 um: g rises within about 1 ns
xmtop g x ct ct sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* mxp / mxn: an inverter from on, its low rail on cbot. Off: x = vdd = ct, mtop off at once (a
* pmos gated by g held x only once g had fallen, so ct drained into the gate pull-down and the
* next on edge found cb half charged at ss). On: x = cbot (0 at the edge, then a), so
* Vsg(mtop) = VDD, never VDD + a
xmxp  x on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmxn  x on cbot vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* puts the capacitor bottom on a while on (gate boosted, so it conducts at any a)
xmbot cbot g a vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* discharges the capacitor bottom while off, in series with mchg's recharge
xmbotoff cbot on_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* gate pull-down: mgc (gate vdd) keeps mgoff's drain below VDD while g = a + VDD; 1 um each:
* 8 um of drawn switch gates are off (Vgs < 0.3 V) 0.9 ns after the control edge at ss
xmgc  g vdd ngc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgoff ngc on_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bootgate

* bootswitch: 9 MOSFETs + 1 cap_cmim. wsw is the switch width: 1 um (default, comparator input
* mux) gives about 1.8 kohm at ss, 1.1 kohm at tt, mid-rail; 2 um about 0.9 kohm at ss.
.subckt bootswitch a b on on_b vdd vss wsw=1u cbw=7u cbl=7u
xbg   a g on on_b vdd vss bootgate cbw={cbw} cbl={cbl}
* main switch: minimum L for R_on; body on vss (p-substrate)
xmsw  a g b vss sg13_lv_nmos w={wsw} l=0.13u ng=1 as={wsw*0.34u} ad={wsw*0.34u} ps={2*wsw+0.68u} pd={2*wsw+0.68u}
.ends bootswitch
