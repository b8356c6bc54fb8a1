* refladder: comparator thresholds and output common mode from the reference pins

* Eight equal rhigh units of 15.5 kohm, each its own instance so the taps match as the units do.
* 4 uA through the two 50 ohm sources drops 0.08 % of Vref.
.subckt refladder refp refn thh thl vcmo vss
* refp to thh
xr1 refp n1   vss rhigh w=1u l=11u b=0
xr2 n1   n2   vss rhigh w=1u l=11u b=0
xr3 n2   thh  vss rhigh w=1u l=11u b=0
* one unit each side of vcmo
xr4 thh  vcmo vss rhigh w=1u l=11u b=0
xr5 vcmo thl  vss rhigh w=1u l=11u b=0
* thl to refn
xr6 thl  n3   vss rhigh w=1u l=11u b=0
xr7 n3   n4   vss rhigh w=1u l=11u b=0
xr8 n4   refn vss rhigh w=1u l=11u b=0

* DECOUPLING
* The taps see about 30 kohm, so the strobe charge (5 fC a tap) is held by the capacitor alone.
* 5.4 pF moved a tap by 1.3 mV; 14.7 pF leaves 0.45 mV.
xcth1 thh  vss cap_cmim w=70u l=70u
xcth2 thh  vss cap_cmim w=70u l=70u
* refresh charge only
xccm  vcmo vss cap_cmim w=60u l=60u
xctl1 thl  vss cap_cmim w=70u l=70u
xctl2 thl  vss cap_cmim w=70u l=70u
.ends refladder
