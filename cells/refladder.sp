* refladder: comparator thresholds and the output common mode from the bench reference.
*
*   refp refn  reference pins (0.85 V / 0.35 V through 50 ohm each at the bench)
*   thh        refn + 5/8 Vref (0.6625 V)    threshold tap, comparator "hi" thp / "lo" thn
*   vcmo       refn + 4/8 Vref (0.6 V)       op-amp output common mode (CMFB reference)
*   thl        refn + 3/8 Vref (0.5375 V)    threshold tap, comparator "hi" thn / "lo" thp
*   vss        substrate and decoupling return
*
* Eight equal rhigh units of about 15.5 kohm (tt): 124 kohm from refp to refn. Vref / 124 kohm =
* 4 uA through 2 x 50 ohm drops 0.4 mV of Vref (0.08 %, budget 0.1 %). Taps: 3 units to refp,
* 1 | 1 between the taps, 3 units to refn; each unit is its own instance, so the ratios match as
* well as the units do (rhigh: 5 % sheet sigma over a small area; a 1 % unit error moves a tap
* by well under 1 mV relative to its neighbours' 62.5 mV spacing).
* Unit: rhigh w = 1 um, l = 11 um, no bend: 11 squares x 1360 ohm + heads = 15.5 kohm.
*
* Decoupling: the taps see about 30 kohm (thh, thl: 3R || 5R = 29 kohm; vcmo: 4R || 4R = 31 kohm),
* so the charge that a strobe or a CMFB refresh takes must be held by the capacitor alone. A strobe
* of both comparators takes about 5 fC from thh and from thl (channel charge and gate-drain overlap
* of the threshold pairs, whose drains fall by VDD) and returns it at reset: on 5.4 pF that moved a
* tap by 1.3 mV, so thh and thl carry two 70 um x 70 um cap_cmim (14.7 pF): about 0.45 mV.
* vcmo feeds only the CMFB's switched capacitors, whose charge at a refresh is their small
* voltage difference from vcmo: one 60 um x 60 um cap_cmim (5.4 pF). Recovery tau 29 kohm x
* 14.7 pF = 0.43 us; from power-up the taps settle to 0.1 mV in about 4 us.
* Wire loads: none added; the tap capacitors dwarf any route to the comparators and the CMFB.

.subckt refladder refp refn thh thl vcmo vss
* upper three units: refp to thh
xr1 refp n1   vss rhigh w=1u l=11u b=0
xr2 n1   n2   vss rhigh w=1u l=11u b=0
xr3 n2   thh  vss rhigh w=1u l=11u b=0
* thh to vcmo and vcmo to thl: one unit each (62.5 mV)
xr4 thh  vcmo vss rhigh w=1u l=11u b=0
xr5 vcmo thl  vss rhigh w=1u l=11u b=0
* lower three units: thl to refn
xr6 thl  n3   vss rhigh w=1u l=11u b=0
xr7 n3   n4   vss rhigh w=1u l=11u b=0
xr8 n4   refn vss rhigh w=1u l=11u b=0
* tap decoupling to vss
xcth1 thh  vss cap_cmim w=70u l=70u
xcth2 thh  vss cap_cmim w=70u l=70u
xccm  vcmo vss cap_cmim w=60u l=60u
xctl1 thl  vss cap_cmim w=70u l=70u
xctl2 thl  vss cap_cmim w=70u l=70u
.ends refladder
