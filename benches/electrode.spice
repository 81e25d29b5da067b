* Electrodes, reference current and the signal sources shared by the benches.

* ELECTRODE
.subckt electrode EMF TISSUE
RS EMF A 10k
CDL A TISSUE 500p
RCT A TISSUE 50meg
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
