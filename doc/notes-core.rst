Notes on the OTA core and bias
==============================

Each note gives a failure met while moving the OTA and the bias to the common-mode loop and the
forward-biased PMOS bias, its cause and the fix. Every figure is from the schematic. Bench figures
come from ``signoff sim signoff/channel.toml BENCH --corner CORNER -j 2`` or from the whole
``signoff run signoff/channel.toml -j 2``. Node voltages and device currents come from scratch
operating-point decks of the channel run directly in ngspice with the corner's model files, and
none of those decks is kept.

Input bodies sit at their rails
-------------------------------

We first hoped to give the PMOS pairs forward body bias through VPB. An operating point showed
INPP and INNP within 25 mV of VDD and INPN and INNN within 25 mV of VSS at all three corners,
whatever the taps of ``mbf_vcm``. The pseudo-resistors pass far less than the source junctions, so
each input node settles where its junctions balance. The input pairs therefore get no body bias,
and only low current density keeps them in 0.45 V at 0 C. The PMOS pairs now carry 270 nA on
W/L = 560 (VSG 0.34 V at ss_cold) and the NMOS pairs 700 nA on W/L = 170.

Common-mode loop latched
------------------------

The first common-mode loop fed the sense devices (gates on XA and XB) into CMF and the reference
through the PMOS mirror. That is positive feedback: XA and XB fell to 7 mV and CMF rose to VDD at
every corner. Swapping the two sides gave a loop that holds XA within 2 mV of R at tt.

Common-mode loop phase margin
-----------------------------

With 2 pF and then 4 pF on CMT the loop gave 49 and 50 degrees at tt. Its loop gain showed a
second pole near 10 kHz, which we take to be XA, since XA carries the gate of MN5 and the drains of
the wide pair devices. A smaller sense current lowered the crossover to 7 kHz without gaining
phase. A 1 MOhm xhigh_po
resistor in series with 10 pF gives a zero near 16 kHz, and the margin is now 65 to 80 degrees
over the corners.

Operating point at ss_cold
--------------------------

The aol testbench gave no crossover at ss_cold. Its operating point failed dynamic gmin, true
gmin and source stepping, and the transient fallback left VCM at 0.157 V instead of 0.225 V. The
same deck converged with the input nodes driven by sources, so the floating input nodes were the
cause. A 10 POhm shunt on every node (``.option rshunt=1e16``) lets it converge, and a 100 POhm
shunt did not. The shunt is set in the aol, loop, cin, noise, power and headroom testbenches. The
gain, ac, cmrr, neural and startup testbenches do not carry it, and their ss_cold operating points
in the last whole run converged by true gmin stepping after dynamic gmin stepping failed.

Steering by the load gate
-------------------------

The tailed steering pair does not fit between VDD and XA at ss_cold (XA sits at 0.30 V). We first
drove the gate of MNB4 with VS. MNB4 carries only 30 nA and can only sink, so an offset that needs
current into XB sends VS to a rail: 3 of 30 mismatch samples left VS more than 60 mV from its
rest, up to 223 mV.

Start-up with VS away from VCM
------------------------------

A matched pair of NMOS sinks with gates on VB4 and VS fixed the range but made VS rest at VB4,
40 mV above VCM at tt and 100 mV at ss_cold. The servo integrator starts at VCM and slews about
20 mV/s with OUT at a rail, so the startup row gave 9.3 dB at tt and 11.2 dB at ss_cold. The
steering now acts on the body of a PMOS source (XMSB) against a matched one with its body on VCM,
so VS rests at VCM. The startup row now gives 39.6 dB at ss_cold and 40.3 dB at tt.

Steering bias
-------------

With the steering gates on VBP, the steering current at ss_cold fell to about half, because its
body bias (VDD/2) is smaller there than that of the VBP diode. The trims can only sink, so XA
collapsed, and MN5 fell to 21 nA. The steering pair now has its own replica (XMSR) with its
body on VCM.

Junction load on VS
-------------------

At ff_hot the source junction of XMSB, forward-biased by VDD - VS, puts about 12 pA per um of
width onto VS. With W = 192 um it was 2.1 nA, and the output offset rose to 28.9 mV at ff_hot. At
W = 96 um it is 1.2 nA and the offset is 17.8 mV, under the 20 mV row. The steering current is
100 nA, and the largest servo excursion over the 30 samples is 49 mV.

PMOS diodes at ff_hot
---------------------

The low densities that fit ss_cold leave the PMOS diodes near 1 UT at ff_hot. MPA1 has 39 mV
across it and carries 278 nA while MPA2 carries 500 nA, and the steering replica behaves alike.
The trims absorb the excess. They carry about 90 nA at tt and ss_cold and 290 nA at ff_hot, which
raises the common-mode loop gain at ff_hot.

Output mirror
-------------

MP7 is the body-diode side of the output mirror, and its source-drain voltage is its body bias.
With its gate on VBP, Y sat near VBP: 0.10 V at ss_cold, where MN5 needs 94 mV, and VDD - 74 mV
at ff_hot, where MP7 needs 118 mV. Making MP7 and MP8 5% wider raised Y by 6 mV at ss_cold and
by 7 mV at ff_hot, so width alone could not open both margins, and MN5 carried 253 nA against
297 nA in MN6 at ff_hot. The gate of MP7 and MP8 now comes from a replica of MP7 with its body on
VCM, so Y settles near VCM. MP7 has 81 mV above 4 UT at ff_hot, MN5 and MN6 carry 270 and 274 nA
there, and the open-loop gain at ff_hot rose from 56.7 to 58.4 dB.

Open-loop gain
--------------

The target is 62 dB at the worst corner. The first version of this cut gave 59.7, 56.8 and
53.4 dB at tt, ss_cold and ff_hot. The conductance at XA is mostly the output conductance of the
pairs, the bleed and the steering source, so lengthening MN5 and MN6 to 8 um lost 1 dB at ss_cold
(58.8, 55.3 and 54.9 dB). A 4 um bleed trimmed to 430 nA, 20 nA in MNA4 and 2 um steering
devices give 61.0, 57.9 and 56.7 dB, and the replica-biased output mirror 60.9, 57.8 and 58.4 dB.
The 62 dB target is not met, and the gain is centred with 130 units of Cin instead.

CMRR at ff_hot
--------------

With the output mirror on its own replica the open-loop gain at ff_hot rose, and the midband gain
there went from 39.9 to 40.2 dB. The cmrr testbench now finds 41.41 dB of differential gain at
50 Hz and refuses to give a CMRR, because the servo puts the lower band edge at 31.9 Hz with 55
degrees of margin, and the response peaks near 50 Hz. Before the change it gave 68.4 dB. The fix
belongs to the servo's lower edge.

