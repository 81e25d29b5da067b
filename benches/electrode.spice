* ELECTRODE
.subckt electrode EMF PAD
RS EMF A 10k
CDL A PAD 500p
RCT A PAD 50meg
.ends electrode

* REFERENCE CURRENT
.subckt reference VDD IREF
IREF VDD IREF 100n
RREF VDD IREF 1g
CREF VDD IREF 1p
.ends reference

* REFERENCE CURRENT, RAMPED WITH THE SUPPLY
.subckt reference_ramp VDD IREF
IREF VDD IREF pwl(0 0 100u 100n)
RREF VDD IREF 1g
CREF VDD IREF 1p
.ends reference_ramp
