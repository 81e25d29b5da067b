Design notes
============

Each note gives a failure met while bringing the channel up, its cause and the fix. Every figure is
from the schematic. Bench figures come from ``signoff sim signoff/channel.toml BENCH --corner tt``,
or from the whole ``signoff run signoff/channel.toml`` where a note names ss_cold, ff_hot or the
mismatch samples. Node voltages and device currents were read from a scratch operating-point deck
run the same way, the per-device noise split from a ``.noise`` run with a summary, and the 326 kHz
waveform from the gain deck run directly in ngspice with the same models. None of those scratch
decks is kept.

First cut
---------

Well diode gave a false operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut modelled each input well with the kit's ``sky130_fd_pr__model__parasitic__diode_pw2dn``.
Node R of the replica then sat at 81 mV instead of 338 mV, because the diode sank the whole 100 nA
of XMB6 at 0.42 V of reverse bias. A DC sweep of the diode alone gave zero current at every reverse
bias, so the model does not behave in ngspice 45. Every driven body node now carries its well
capacitance as an estimate (0.1 fF/um2 and 0.5 fF/um of edge) and well leakage is not simulated.

Open-loop gain short of the target
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut gave 54.6 dB at tt, below the 56 dB row. The first stage gained only 5 because MNA4
carried 80 nA and the 0.5 um steering devices loaded XA. MNA4 now carries about 30 nA, the steering
devices are 1 um long and MP7 and MP8 are 8 um long. The gain is 68.0 dB.

Thermal noise above the row
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 375 nA input pairs the noise was 30.3 uVrms, almost all of it a white floor of 295 nV/rtHz.
Doubling the pair currents brought it to 25.1 uVrms. A per-device ``.noise`` summary then showed the
servo amplifier as the largest contributor. In an active integrator the amplifier's input noise
reaches its output with unity gain above the integrator corner, and VS reaches the OTA input
through the steering pair. A 40 pF load at VS limits the amplifier's noise bandwidth to about 150 Hz,
and the total fell to 18.4 uVrms from ``.noise`` (21.5 uVrms with the junction shot-noise estimate).

Class-AB output unbalanced
~~~~~~~~~~~~~~~~~~~~~~~~~~

After the widths were taken from ``mbf.size`` MN5 carried 132 nA and MN6 247 nA. MP7 was so wide
that Y sat 20 mV below VDD, so MP7 worked in its linear region and MP8 carried far more than MP7,
and the servo had to unbalance XA and XB to hold OUT. MP7 and MP8 are now sized for 0.15 V of
forward body bias at 330 nA, Y sits at 0.40 V and the two output currents agree within 4%.

Replica current not matched to MNA4
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The replica diode XMB9 was fed the planned 50 nA while MNA4 carried about 30 nA, so XA sat 25 mV
below R and the output stage ran at half its current. XMB8 now feeds 0.3 of the VBP unit. The
residual offset between XA and R still depends on the small difference of two large mirrored
currents, so the output-stage current will need attention at the corners.

Open-loop bench matrix was singular
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``aol`` bench first held OUT with a VCCS into a capacitor at VS. VS then had no DC path, and the
operating point fell back to a transient one. A 1 TOhm resistor across the capacitor gives the bench
integrator a DC gain of 1000, and the loop still crosses over near 0.1 uHz.

Oscillation through VBP during the tone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``cin`` bench drives each OTA input node through a large capacitor and reads its capacitance at
1 kHz. The largest node holds 6.6 pF at tt, 90% of Cin, where the architecture budgets 10%. The two
body-driven gates on each node cover about 2000 um2, and their depletion capacitance is most of it,
with the estimated well adding 0.7 pF. The noise gain Ctot/Cin is therefore about 1.9 instead of
1.1. The input capacitor was centred with this loading (115 units), and the noise row is met at tt.
A larger Cin, or smaller input devices with the flicker noise that brings, is the trade to make
with the corners.

Slow, ss_cold
~~~~~~~~~~~~~

At ss_cold (0.45 V, 0 C) the lvt PMOS diode XMB2 needs 0.44 V of source-gate voltage for 100 nA,
so VBP sits at 6 mV and the PMOS input pairs get a quarter of their current. OUT sits at 20 mV and
the channel does not amplify. The PMOS bias devices need a lower current density or forward body
bias at the slow corner.

Second cut: OTA core and bias
-----------------------------

These notes come from moving the OTA and the bias to the common-mode loop and the forward-biased
PMOS bias. Bench figures come from ``signoff sim signoff/channel.toml BENCH --corner CORNER -j 2``
or from the whole ``signoff run signoff/channel.toml -j 2``, all on the schematic. Node voltages and
device currents come from scratch operating-point decks of the channel run directly in ngspice with
the corner's model files, and none of those decks is kept.

Input bodies sit at their rails
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We first hoped to give the PMOS pairs forward body bias through VPB. An operating point showed
INPP and INNP within 25 mV of VDD and INPN and INNN within 25 mV of VSS at all three corners,
whatever the taps of ``mbf_vcm``. The pseudo-resistors pass far less than the source junctions, so
each input node settles where its junctions balance. The input pairs therefore get no body bias,
and only low current density keeps them in 0.45 V at 0 C. The PMOS pairs now carry 270 nA on
W/L = 560 (VSG 0.34 V at ss_cold) and the NMOS pairs 700 nA on W/L = 170.

Common-mode loop latched
~~~~~~~~~~~~~~~~~~~~~~~~

The first common-mode loop fed the sense devices (gates on XA and XB) into CMF and the reference
through the PMOS mirror. That is positive feedback: XA and XB fell to 7 mV and CMF rose to VDD at
every corner. Swapping the two sides gave a loop that holds XA within 2 mV of R at tt.

Common-mode loop phase margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 2 pF and then 4 pF on CMT the loop gave 49 and 50 degrees at tt. Its loop gain showed a
second pole near 10 kHz, which we take to be XA, since XA carries the gate of MN5 and the drains of
the wide pair devices. A smaller sense current lowered the crossover to 7 kHz without gaining
phase. A 1 MOhm xhigh_po
resistor in series with 10 pF gives a zero near 16 kHz, and the margin is now 65 to 80 degrees
over the corners.

Operating point at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~

The aol testbench gave no crossover at ss_cold. Its operating point failed dynamic gmin, true
gmin and source stepping, and the transient fallback left VCM at 0.157 V instead of 0.225 V. The
same deck converged with the input nodes driven by sources, so the floating input nodes were the
cause. A 10 POhm shunt on every node (``.option rshunt=1e16``) lets it converge, and a 100 POhm
shunt did not. The shunt is set in the aol, loop, cin, noise, power and headroom testbenches. The
gain, ac, cmrr, neural and startup testbenches do not carry it, and their ss_cold operating points
in the last whole run converged by true gmin stepping after dynamic gmin stepping failed.

Steering by the load gate
~~~~~~~~~~~~~~~~~~~~~~~~~

The tailed steering pair does not fit between VDD and XA at ss_cold (XA sits at 0.30 V). We first
drove the gate of MNB4 with VS. MNB4 carries only 30 nA and can only sink, so an offset that needs
current into XB sends VS to a rail: 3 of 30 mismatch samples left VS more than 60 mV from its
rest, up to 223 mV.

Start-up with VS away from VCM
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A matched pair of NMOS sinks with gates on VB4 and VS fixed the range but made VS rest at VB4,
40 mV above VCM at tt and 100 mV at ss_cold. The servo integrator starts at VCM and slews about
20 mV/s with OUT at a rail, so the startup row gave 9.3 dB at tt and 11.2 dB at ss_cold. The
steering now acts on the body of a PMOS source (XMSB) against a matched one with its body on VCM,
so VS rests at VCM. The startup row now gives 39.6 dB at ss_cold and 40.3 dB at tt.

Steering bias
~~~~~~~~~~~~~

With the steering gates on VBP, the steering current at ss_cold fell to about half, because its
body bias (VDD/2) is smaller there than that of the VBP diode. The trims can only sink, so XA
collapsed, and MN5 fell to 21 nA. The steering pair now has its own replica (XMSR) with its
body on VCM.

Junction load on VS
~~~~~~~~~~~~~~~~~~~

At ff_hot the source junction of XMSB, forward-biased by VDD - VS, puts about 12 pA per um of
width onto VS. With W = 192 um it was 2.1 nA, and the output offset rose to 28.9 mV at ff_hot. At
W = 96 um it is 1.2 nA and the offset is 17.8 mV, under the 20 mV row. The steering current is
100 nA, and the largest servo excursion over the 30 samples is 49 mV.

PMOS diodes at ff_hot
~~~~~~~~~~~~~~~~~~~~~

The low densities that fit ss_cold leave the PMOS diodes near 1 UT at ff_hot. MPA1 has 39 mV
across it and carries 278 nA while MPA2 carries 500 nA, and the steering replica behaves alike.
The trims absorb the excess. They carry about 90 nA at tt and ss_cold and 290 nA at ff_hot, which
raises the common-mode loop gain at ff_hot.

Output mirror
~~~~~~~~~~~~~

MP7 is the body-diode side of the output mirror, and its source-drain voltage is its body bias.
With its gate on VBP, Y sat near VBP: 0.10 V at ss_cold, where MN5 needs 94 mV, and VDD - 74 mV
at ff_hot, where MP7 needs 118 mV. Making MP7 and MP8 5% wider raised Y by 6 mV at ss_cold and
by 7 mV at ff_hot, so width alone could not open both margins, and MN5 carried 253 nA against
297 nA in MN6 at ff_hot. The gate of MP7 and MP8 now comes from a replica of MP7 with its body on
VCM, so Y settles near VCM. MP7 has 81 mV above 4 UT at ff_hot, MN5 and MN6 carry 270 and 274 nA
there, and the open-loop gain at ff_hot rose from 56.7 to 58.4 dB.

Open-loop gain
~~~~~~~~~~~~~~

The target is 62 dB at the worst corner. The first version of this cut gave 59.7, 56.8 and
53.4 dB at tt, ss_cold and ff_hot. The conductance at XA is mostly the output conductance of the
pairs, the bleed and the steering source, so lengthening MN5 and MN6 to 8 um lost 1 dB at ss_cold
(58.8, 55.3 and 54.9 dB). A 4 um bleed trimmed to 430 nA, 20 nA in MNA4 and 2 um steering
devices give 61.0, 57.9 and 56.7 dB, and the replica-biased output mirror 60.9, 57.8 and 58.4 dB.
The 62 dB target is not met, and the gain is centred with 130 units of Cin instead.

CMRR at ff_hot
~~~~~~~~~~~~~~

With the output mirror on its own replica the open-loop gain at ff_hot rose, and the midband gain
there went from 39.9 to 40.2 dB. The cmrr testbench now finds 41.41 dB of differential gain at
50 Hz and refuses to give a CMRR, because the servo puts the lower band edge at 31.9 Hz with 55
degrees of margin, and the response peaks near 50 Hz. Before the change it gave 68.4 dB. The fix
belongs to the servo's lower edge.

Servo bias from a narrow mirror
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The design review of the second cut found that XMB4, a 1.5 um PMOS mirrored from the 10 um fingers
of XMB2, passed 5.9 nA at tt instead of 2.5 nA (narrow-width effect), 4.8 nA at ss_cold and 6.9 nA
at ff_hot. The servo had been tuned against an ideal 2.5 nA source. XMB4 is now one 10 um finger of
XMB2 at 16.7 nA, and XMB5 is 6.67 times the servo's 4 um unit, so VBS is the gate of a 2.5 nA unit.
The power bench's device table gives 16.5, 14.4 and 19.4 nA in XMB5 at tt, ss_cold and ff_hot.
