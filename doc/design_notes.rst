Design notes
============

Each note gives a failure met while bringing the channel up, its cause and the fix. Every figure is
from the schematic. Bench figures come from ``signoff sim signoff/channel.toml BENCH --corner tt``,
or from the whole ``signoff run signoff/channel.toml`` where a note names ss_cold, ff_hot or the
mismatch samples. Node voltages and device currents were read from a scratch operating-point deck
run the same way, the per-device noise split from a ``.noise`` run with a summary, and the 326 kHz
waveform from the gain deck run directly in ngspice with the same models. None of those scratch
decks is kept.

Well diode gave a false operating point
---------------------------------------

The first cut modelled each input well with the kit's ``sky130_fd_pr__model__parasitic__diode_pw2dn``.
Node R of the replica then sat at 81 mV instead of 338 mV, because the diode sank the whole 100 nA
of XMB6 at 0.42 V of reverse bias. A DC sweep of the diode alone gave zero current at every reverse
bias, so the model does not behave in ngspice 45. Every driven body node now carries its well
capacitance as an estimate (0.1 fF/um2 and 0.5 fF/um of edge) and well leakage is not simulated.

Open-loop gain short of the target
----------------------------------

The first cut gave 54.6 dB at tt, below the 56 dB row. The first stage gained only 5 because MNA4
carried 80 nA and the 0.5 um steering devices loaded XA. MNA4 now carries about 30 nA, the steering
devices are 1 um long and MP7 and MP8 are 8 um long. The gain is 68.0 dB.

Thermal noise above the row
---------------------------

With 375 nA input pairs the noise was 30.3 uVrms, almost all of it a white floor of 295 nV/rtHz.
Doubling the pair currents brought it to 25.1 uVrms. A per-device ``.noise`` summary then showed the
servo amplifier as the largest contributor. In an active integrator the amplifier's input noise
reaches its output with unity gain above the integrator corner, and VS reaches the OTA input
through the steering pair. A 40 pF load at VS limits the amplifier's noise bandwidth to about 150 Hz,
and the total fell to 18.4 uVrms from ``.noise`` (21.5 uVrms with the junction shot-noise estimate).

Class-AB output unbalanced
--------------------------

After the widths were taken from ``mbf.size`` MN5 carried 132 nA and MN6 247 nA. MP7 was so wide
that Y sat 20 mV below VDD, so MP7 worked in its linear region and MP8 carried far more than MP7,
and the servo had to unbalance XA and XB to hold OUT. MP7 and MP8 are now sized for 0.15 V of
forward body bias at 330 nA, Y sits at 0.40 V and the two output currents agree within 4%.

Replica current not matched to MNA4
-----------------------------------

The replica diode XMB9 was fed the planned 50 nA while MNA4 carried about 30 nA, so XA sat 25 mV
below R and the output stage ran at half its current. XMB8 now feeds 0.3 of the VBP unit. The
residual offset between XA and R still depends on the small difference of two large mirrored
currents, so the output-stage current will need attention at the corners.

Open-loop bench matrix was singular
-----------------------------------

The ``aol`` bench first held OUT with a VCCS into a capacitor at VS. VS then had no DC path, and the
operating point fell back to a transient one. A 1 TOhm resistor across the capacitor gives the bench
integrator a DC gain of 1000, and the loop still crosses over near 0.1 uHz.

Oscillation through VBP during the tone
---------------------------------------

With the 1 mVpp tone the gain bench took 125 s, and OUT grew a 326 kHz oscillation of 60 mV after
about 4 ms. XA and XB oscillated in phase with 32 mV, Y with 33 mV and VBP with 10 mV. VBP carries
about 25 pF of PMOS gates and the drain overlap of MP7 and MP8 couples the output swing onto it, so
the common mode of XA and XB closed a loop through the bias line. The small-signal loop gain at the
operating point showed only a bump of 0.08 at 316 kHz. A larger output capacitor (5 and 10 pF)
did not remove it. A 5 pF MIM from VBP to VDD (with 1 pF on VB4 and R) did. A whole
``signoff run`` now takes about 90 s on 8 cores.

A 2 pF output capacitor was added earlier for a different reason: before it the closed loop peaked
by 6 dB at 355 kHz at 70 C, with a crossover of 63 kHz. With it the crossover is 31 kHz and the
phase margin 74 degrees at tt.

Lower band edge at 70 C
-----------------------

Attempt 1 for ``lower_band_edge`` at ff_hot and ``lower_band_edge_hot_stretch``. The servo
integrator resistor is a pair of lvt pseudo-resistors of about 0.5 TOhm at 27 C. It falls about 17
times by 70 C, and the lower edge moves from 0.27 Hz at tt to 7.5 Hz at 70 C on tt devices, above
the 5 Hz limit and the 1 Hz stretch row.

Attempt 2 replaced the integrator with a gm-C stage whose tail follows IREF: a body-driven NMOS
pair (gates on VCM, bodies on OUT and VCM) with a tail of 1/760 of a 2.5 nA diode and 20 pF split
between the rails. The tail came out at 12 pA instead of 3.3 pA (narrow-width effect), which puts
the lower edge near 15 Hz, and the pair's own offset moved OUT by 9.4 mV at tt. At ff_hot the
forward-biased junction between OUT and the pair's source carried more than the 20 pA tail, and the
servo latched with OUT at the rail. A gate-driven pair avoids the junction but needs a tail near
0.2 pA for 1 Hz with 20 pF. Both confirm that a transconductor of a few pS is below what the devices
leak at 70 C, and the design went back to the pseudo-resistor integrator.

A resistor whose conductance follows a replica current remains the candidate. The servo loop needs
R times C_s of about 7 s for 1 Hz (Ctot/Cf of about 220 and a steering ratio of 0.2), so with 100 pF
the resistor is 70 GOhm and conducts about 0.5 pA at its operating point, an order of magnitude
above the junction leakage of a minimum device at 70 C.

CMRR across the mismatch run
----------------------------

Attempt 1 for ``cmrr_mismatch``. At tt without mismatch the CMRR is 55.0 dB, and 10 of the 30
mismatch samples fall below 40 dB (lowest 30.5 dB). Every sample keeps OUT off the rails and its
differential gain within 39.4 to 40.2 dB, so the samples work and the loss is common-mode
conversion in the OTA. The low samples are mostly those where the servo pulls VS furthest from VCM
(the correlation of CMRR with the magnitude of VS - VCM is -0.49 over the 30 samples). MNA4 and MNB4
carry only about 30 nA, and a steering imbalance of tens of nA makes their conductances unequal, so
the common-mode current of the two transconductors no longer cancels at the output. The input pairs
also run in moderate inversion (gm/ID of 19 for the PMOS), where the common-mode cancellation of a
non-tailed pair depends on matched gmb/gm.

Input nodes far above their capacitance budget
-----------------------------------------------

The ``cin`` bench drives each OTA input node through a large capacitor and reads its capacitance at
1 kHz. The largest node holds 6.6 pF at tt, 90% of Cin, where the architecture budgets 10%. The two
body-driven gates on each node cover about 2000 um2, and their depletion capacitance is most of it,
with the estimated well adding 0.7 pF. The noise gain Ctot/Cin is therefore about 1.9 instead of
1.1. The input capacitor was centred with this loading (115 units), and the noise row is met at tt.
A larger Cin, or smaller input devices with the flicker noise that brings, is the trade to make
with the corners.

Slow, ss_cold
-------------

At ss_cold (0.45 V, 0 C) the lvt PMOS diode XMB2 needs 0.44 V of source-gate voltage for 100 nA,
so VBP sits at 6 mV and the PMOS input pairs get a quarter of their current. OUT sits at 20 mV and
the channel does not amplify. The PMOS bias devices need a lower current density or forward body
bias at the slow corner.
