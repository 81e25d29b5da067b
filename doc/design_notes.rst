Design notes
============

Each note gives a failure met while bringing the channel up, its cause and the fix. Every figure of
the first cut is from the schematic, and each later section says which netlist its figures come from. Bench figures come from ``signoff sim signoff/channel.toml BENCH --corner tt``,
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

The first plan gave the PMOS pairs forward body bias through VPB. An operating point showed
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
second pole near 10 kHz, most likely XA, since XA carries the gate of MN5 and the drains of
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

The tailed steering pair does not fit between VDD and XA at ss_cold (XA sits at 0.30 V). The first
fix drove the gate of MNB4 with VS. MNB4 carries only 30 nA and can only sink, so an offset that needs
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


Second cut: servo resistor
--------------------------

The servo resistor is two chains of three lvt NMOS (0.42/20 um each) from OUT to the integrator
node N, in one p-well tied to OUT. One chain is gated from G, the other from H. G comes from three
84/4 um diodes with source and body on VCM, H from one such diode with source and body on OUT, each
fed from a fixed share of the servo bias, so the chain conductance goes as the replica's current
density over UT and not as a threshold. The amplifier has a 20 nA tail and the integrator 100 pF.

Every figure of these notes is from the schematic. Channel figures of the first pass come from
``signoff sim signoff/channel.toml BENCH --corner CORNER -j 2`` with the first-cut OTA and bias.
Figures marked *standalone* come from a scratch deck of the servo alone, with an ideal 2.5 nA into a
copy of XMB5 and VCM held at VDD/2 by a source. Figures marked *contract* come from scratch copies of
the channel decks in which XMB4 is replaced by an ideal 2.5 nA source. Figures marked *core trial*
come from scratch decks built from the second-cut OTA, bias and benches with this servo. None of
the scratch decks is kept.

Chain body on VCM drove OUT to the rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first chain had its p-well on VCM. The integrator amplifier's offset (5 mV at tt and 70 C,
12 mV at ff and 70 C, standalone) then puts every chain node off VCM, so every chain junction is
reverse-biased and its leakage flows through the chain. Standalone, OUT sat 22 mV above N at tt
and 70 C, and at ff_hot it reached the 200 mV limit of the deck's ideal OTA. The p-well now sits on OUT, so at DC every junction of the chain
has zero bias and OUT equals N.

Series devices do not linearize the chain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A chain of devices with one gate voltage behaves as one long device. Its current at +50 mV and
-50 mV across it is 0.68 and 2.06 times the small-signal value, whether it has two, three or six
devices. The series devices are still needed, because the kit's models stop at L = 20 um for a
0.42 um device (L = 30 um and 40 um found no model).

Junctions set the hot end of the resistor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the p-well on OUT, each internal node of the chain has two junctions to OUT, and at 70 C they
carry most of the current. Chains of 1/20 um devices gave 76, 113 and 148 GOhm at tt with four,
six and eight devices, but 42, 46 and 48 GOhm at tt and 70 C (standalone, at a lower replica
current than now). The final chain of three 0.42/20 um devices gives 206 GOhm at tt and 105 GOhm
at tt and 70 C. Wider or more devices make it worse, so the chain uses the minimum width.

Replica diode out of saturation when hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The replica is a diode, so its drain sits only VGS above VCM. At ff and 70 C, VGS is 33 mV
(1.1 UT), the diode passes 1 - exp(-VDS/UT) of its forward current, and the chains conduct about
1.5 times their design value. A higher current density would help there but not at ss_cold, where
G already sits at 0.38 V on a 0.45 V supply.

Narrow chain devices track the slow corner poorly
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The chain (0.42/20 um) and the replica (84/4 um) fall in different model bins, which the ss corner
shifts differently. Against tt, the chain resistance rises 1.78 times at ss and 0 C where UT alone
would lower it by 9 %. A 1 um wide chain rose 1.47 times, at 2.4 times the junction area.

Start-up with one chain
~~~~~~~~~~~~~~~~~~~~~~~

With the chain gated from G alone, the start-up bench gave 37.9 dB at tt because OUT was still
105 mV above VCM 0.49 s after power-up. That chain's current grows only as exp(0.23 V/UT) when
OUT is above N. A second chain gated from H, a replica referred to OUT, grows as exp(V/UT) in
that direction, and start-up then gave 40.15 dB.

Servo amplifier at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~

With plain lvt PMOS loads at 1.25 nA, D1 sat at 54 mV at ss and 0 C (standalone) and the
amplifier did not work. The loads now have their wells on D1, which puts D1 at 0.15 V, and the
input pair is 91 um wide, so that the tail keeps 36 mV.

Operating point at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~

In the core trial at ss_cold, with both replica feeds (XMS5 and XMS10) in the D1 well, the
operating point failed (gmin and source stepping) and fell back to a transient one with VCM at
0.18 V. With either feed outside that well it converged. XMS10 now has its own diode XMS15 and
well D2, and the operating point converges at every corner tried.

Output loading
~~~~~~~~~~~~~~

The first OUT-referred replica was three 84/4 um devices, with 450 fF of p-well estimated on OUT.
It lowered the upper band edge at tt from 45.9 kHz to 40.7 kHz, and with the second-cut OTA and bias at ff_hot
it gave 18.0 kHz against 24.6 kHz with 85 fF. One device at a third of the current, with 155 fF on
OUT, gives 45.0 kHz at tt and 20.2 kHz with the second-cut OTA and bias at ff_hot.

VBS branch above its current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The resistor follows the VBS branch, which is meant to carry 2.5 nA. XMB5 carries 4.7 nA at tt,
4.8 nA at tt and 0 C, 5.6 nA at tt and 70 C and 7.0 nA at ff_hot with the first-cut bias, and
5.9 nA at tt, 6.9 nA at ff_hot and 2.4 nA at ss_cold with the second-cut OTA and bias. The lower band edge moves
by the same factor, so at ff_hot it is 6.14 Hz with the first-cut bias against 3.88 Hz in the contract
decks.

Lower band edge at 70 C, attempt 3
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Attempt 3 for ``lower_band_edge_hot_stretch``. The analog ground taps were moved to the rails (the
NMOS-body networks returned to VSS and the PMOS-body networks to VDD) in a scratch copy. The lower
band edge at tt and 70 C stayed at 3.52 Hz (2.69 Hz in the contract decks), and with the servo
opened by a 10 TOhm resistor it stayed at 0.93 Hz. The input nodes do not follow the taps: each
one sits about 26 mV above its source rail at 70 C, where the forward current of its source
junctions equals the reverse current of its drain junctions, and the tap pseudo-resistor is far
too weak to move it. The row needs both a servo edge near 0.3 Hz at 70 C and smaller input
junctions.

Loop bench at tt and 0 C
~~~~~~~~~~~~~~~~~~~~~~~~

At tt and 0 C the loop bench finds no crossover for either loop (loop gains near 1e-7), with this
servo and with the previous one, so its operating point is wrong there. A copy of the bench with a
10 POhm shunt on every node (rshunt = 1e16) gives a main-loop margin of 89 degrees and a servo
margin of 89 degrees at 0.98 Hz. The contract deck's ac run at tt and 0 C needed the same shunt to
converge.

Neural record at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~

The ``function`` row (at most 10 % residual at every corner) fails at ff_hot with 29.3 % with the
first-cut bias, where the lower band edge is 6.1 Hz. The contract deck, with the edge at 3.9 Hz, still gives
20.7 %, against 3.0 % at tt with the edge at 0.89 Hz. Both records pass the same 10 Hz to 5 kHz
band-pass before the fit, so the phase that a lower edge of a few hertz leaves above 10 Hz shows up
as residual. This row therefore
asks for a lower edge well under 3 Hz at ff_hot, below the servo target of 0.5 to 3 Hz.

Servo second pass
~~~~~~~~~~~~~~~~~

These notes cover the second pass on the integrated design (new OTA core, forward-biased PMOS bias,
VBS branch at its 2.5 nA unit). Row figures come from ``signoff run signoff/channel.toml -j 2`` and
``signoff sim signoff/channel.toml BENCH --corner CORNER -j 2``, on the schematic. Figures marked
*scratch* come from the decks of that run, rerun directly in ngspice with a copy of the netlists
edited as described (operating point, or an ac sweep whose -3 dB point is read with ``meas``), and
none of those copies is kept.

Steering junction on VS
~~~~~~~~~~~~~~~~~~~~~~~

The output offset was 47.3 mV at ff_hot against the 20 mV row (whole run). A scratch operating
point confirms the cause. The source junction of XMSB, forward-biased by VDD - VS, puts 1.03 nA
onto VS, against a 2.4 nA tail. The pair then carried 0.60 nA on the VCM side and 1.83 nA on the
N side, so N, and with it OUT, sat 51 mV above VCM.

The tail was raised to 20 nA (eight units) and the pair widened to 728 um so that its density, and
the 35 mV left to the tail at ss_cold, stay as before. The loads are 7.2 um at twice the old
density, which gives them more source-drain voltage at ff_hot. Scratch operating points at ff_hot
gave 14 mV of offset with a 10 nA tail and 9 mV with 20 nA. The rest comes from the loads and the
pair running at unequal drain voltages (XMS2 has only 70 mV at ff_hot). The whole run now gives
6.7 mV at ff_hot, and the input noise at tt is unchanged at 22.4 uVrms.

Replica feed copied from the amplifier load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the loads made of wider devices, XMS5 (1.8 um) as a 1:4 copy of a 7.2 um load carried 1.98
to 2.18 nA at tt instead of 1.18 nA (scratch), with nf=4 on the load or without it. The G replica now
has its own diode XMS17, fed by XMS18 at half a unit, like the H replica. This also takes the
resistor off the amplifier's balance. The old feed carried 0.81 nA at ff_hot only because the
steering junction had unbalanced the pair.

Neural record at ff_hot, second pass
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``function`` row still fails at ff_hot, with 17.0 % (whole run). The servo is not what sets
it. In scratch neural and ac runs at ff_hot:

- With the servo resistor replaced by 10 TOhm (servo corner near 6 mHz), the residual is 15.4 %
  and the response is still 1.5 dB low with 20 degrees of lead at 10 Hz.
- With the resistor replaced by 1 TOhm, 200 GOhm and 100 GOhm, the residual is 15.4, 15.7 and
  16.0 %, and the -3 dB edge 4.2, 3.6 and 3.2 Hz. The edge rises as the servo weakens, so the
  ff_hot edge is set by the input network and not by the servo.
- With the source and drain junctions (AS, AD, PS, PD) of the eight input-pair devices scaled to a
  tenth, the residual is 0.6 % with the servo at 10 TOhm and 1.2 % with this servo, whose edge
  there is 0.52 Hz.
- Scaling only the NMOS pairs (XMNA1, XMNA2, XMNB1, XMNB2) gives 2.5 % and 0.81 Hz, and only the
  PMOS pairs 11.4 % and 1.8 Hz.

The row therefore needs less junction conduction on INPN and INNN at 70 C, which is a change to the
OTA core. With both pairs scaled, the scratch ac run at tt and 70 C gives 0.26 Hz, so the same
change would also serve the 1 Hz stretch row.

Servo strength at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~

With the 20 nA amplifier and the 40 pF integrator capacitor, the ff_hot residual rose to 20.3 %,
the ff_hot edge to 4.15 Hz, and the servo margin fell to 54 degrees (scratch and ``signoff sim``).
The old amplifier was weaker there. Unbalanced by the steering junction, its pair gave about
24 nS against the 26 nS with which the junction loads VS, so its DC gain was near 1 and the
integrator gave about half its gain (estimated from the scratch operating point). The new
amplifier has a gain near 10 there. These changes were tried at ff_hot (scratch):

============================================  ============  ================
change                                        residual (%)  -3 dB edge (Hz)
============================================  ============  ================
none (20 nA amplifier, 40 pF)                 20.3          4.15
replica feed at 0.6 of its current            19.9          4.00
chain junctions removed (AS, PS near zero)    18.5          3.51
60 pF integrator capacitor                    18.1          3.45
60 pF, last chain device with its well on N   17.5          3.25
80 pF integrator capacitor                    17.0          3.13
============================================  ============  ================

Scaling the feed hardly moves the servo at ff_hot, because the replica sits near 1 UT there and the
chain junctions carry part of the current. Only the capacitor acts at every corner, so XCS is now
80 pF (200 um square). The ss_cold edge falls to 0.039 Hz, yet the startup row rose from
39.16 dB to 39.84 dB at ss_cold. The 20 nA amplifier should slew VS up from 0 V eight times
faster, which was not checked. The well on N for the last chain device was left out of this
cut.

Junction bleed on G
~~~~~~~~~~~~~~~~~~~

To take replica current away only when hot, a p+ to n-well diode was tried from G to VSS, whose
forward current grows steeply with temperature (sky130_fd_pr__diode_pd2nw_05v5, scratch). With
area and perimeter in metres it carried 15 fA at ff_hot, and with them in microns the operating
point put G above VDD with 3.2 uA in the diode at tt. It was not pursued, and the capacitor was
used instead.

Figures of the second pass
~~~~~~~~~~~~~~~~~~~~~~~~~~

From ``signoff run signoff/channel.toml -j 2``, on the schematic. The lower edge at 0 C and 70 C is
at tt.

====================  ========  =========  =========  ========  ========
row                   tt        ss_cold    ff_hot     tt, 0 C   tt, 70 C
====================  ========  =========  =========  ========  ========
output offset (mV)    0.12      3.44       6.72       0.83      3.23
lower edge (Hz)       0.175     0.039      3.11       0.091     2.75
residual (%)          0.19      0.49       17.0
servo margin (deg)    56.8      80.1       61.1
startup (dB)          40.15     39.84      40.15
====================  ========  =========  =========  ========  ========

Neural record at ff_hot, attempt 3
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Attempts 1 and 2 for ``function`` at ff_hot are the servo's first pass (29.3 %) and second pass
(17.0 %) above. Since the input junctions set the edge there, attempt 3 raises the capacitance they
leak against: Cf is three units and Cin 390, so the ratio and the midband gain stay where they
were. In the whole run ``signoff run signoff/channel.toml -j 2`` on the schematic the residual at
ff_hot is 6.47 % and the lower edge 1.51 Hz. A 2x scaling gave 9.99 % and 2.05 Hz at ff_hot in
``signoff sim ... --corner ff_hot``, too close to the row. With 3x and the 80 pF integrator the
servo margin at ff_hot was 49.9 degrees, because the servo crossover sits on the phase dip of the
input-node corner. With 100 pF it is 51.3 degrees (120 pF gave 52.7 degrees, not taken for its
area). The same change brings the input-referred noise at tt from 22.4 to 16.4 uVrms and the
lower edge at tt and 70 C to 1.01 Hz, just above the 1 Hz stretch row.

Crossings
---------

Operating point at ss, 0 C with low R and C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first crossing run (``make crossings``, schematic) gave 101.5 mV of output offset in the gain
testbench and a peak gain of -9.2 dB in the ac testbench at ss, 0 C, 0.45 V with low R and C, while
the transient gain was 39.59 dB. Neither deck carried the 10 POhm shunt of the other testbenches,
and their operating point had failed to the transient fallback, from which the 0.03 Hz servo
cannot recover in 40 ms. The gain, ac, cmrr and neural testbenches now carry ``rshunt=1e16`` too,
and the same crossing gives 39.89 dB, 3.4 mV of offset and a 40.5 dB peak.


Second cut: OTA layout
----------------------

These notes come from drawing the OTA (``doc/layout.rst``). Figures come from
``signoff run signoff/ota.toml``, ``signoff run signoff/channel.toml`` and ``signoff sim``
with scratch copies of the configurations, as each note says.


Finger width moved the open-loop gain
    The first nf choice put the PMOS inputs at 4.75 um fingers and the output devices at 3 to 4 um.
    The schematic aol then gave 64.1 dB at tt and 46.8 dB at ff_hot, against 68.0 dB and
    55.06 dB for the first cut. With the widths in the table it gives 67.7 dB and 53.95 dB
    (``signoff sim signoff/channel.toml aol``). The PMOS inputs need 26 fingers for that, an odd
    13 per device in each half of the quad, so a device's odd finger now takes a row end.

Tap-ring corners broke li.5
    The li1 over the tap rings was 0.25 um wide, which left 0.04 um around the corner licons. Both
    decks flagged it (20 places in KLayout, 40 in Magic). The ring li1 is 0.33 um wide now.

Magic gave a dummy the whole source area
    Dummies on diffusion, with every terminal on the source, came out of Magic with a node's spare
    junction area: one XA-well dummy had AS = 635 um2 of VSS diffusion and one INPP-well dummy
    587 um2 of VDD diffusion, both forward biased. Dummy gates now stand on field oxide one strip
    beyond the diffusion and join the nearest gate, so the extracted junctions are those of the
    devices. The first try put the dummy poly against the diffusion edge and failed Magic's poly.4
    in 2212 places.

Input nodes coupled to OUT
    The cin bench on the extracted OTA gave 10.6 pF at INNN and 11.1 pF at INNP against 5.7 pF
    and 5.3 pF on the schematic. The INNP trunk ran beside the OUT trunk (5.1 fF) and INNN picked up
    3.2 fF, which the open-loop gain multiplies. The inputs that are bodies only now take the first
    trunks, VSS and VDD follow, and the body buses sit beyond the source tracks. OUT now couples
    0.35 fF to each input, and the largest input node is 6.94 pF.

Extracted OTA has no operating point at tt
    With Magic's netlist, where every finger is its own device, ngspice fails dynamic gmin, true
    gmin and source stepping at tt with gmin at 1e-15, and the transient operating point fails
    too, so the aol row has no value there. The same happens to the schematic written finger by
    finger, and not to the schematic with nf, so the layout is not the cause. Either netlist
    converges at gmin 1e-12, where the extracted OTA gives 67.97 dB and the finger-by-finger
    schematic 67.93 dB, so the layout costs no gain. ``itl1``, ``gminsteps``, ``.nodeset`` and an
    ``rshunt`` of 1e16 did not help, and the node that stops the stepping was not found. The
    input bodies float on their junction currents (INPP sits at 0.475 V on the schematic at 1e-15
    and at 0.378 V in the extracted OTA at 1e-12). At ff_hot the extracted OTA converges and
    gives 54.98 dB, against 53.95 dB on the schematic. With Magic's netlist merged back into one
    device with nf for each set of parallel fingers, all of Magic's capacitors kept, and given to
    a scratch copy of ``signoff/ota.toml`` as ``extracted``, LVS and extraction still pass and
    aol gives 67.70 dB at tt and 54.10 dB at ff_hot. That merge is not part of the sign-off.

A loop MIM over the deck's limit
    The common-mode loop's XCCM is 45 um square. KLayout's capm.6 flags a MIM over 40 um in both
    directions, so the script stops on it. It must be split into units in the netlist (four of
    22.5 um pass in a scratch copy).

Extracted fingers have no operating point at tt and ss_cold
    The benches' ``rshunt`` of 1e16 did not change this. On the redesigned OTA, Magic's netlist gives
    no aol value at tt or ss_cold (dynamic gmin, true gmin and source stepping fail, and the post then
    reports that the magnitude never falls through 1), and 59.23 dB at ff_hot. The merged netlist
    of ``make extracted`` converges at all three corners and is what the sign-off simulates.

Merged devices lost the posts' device look-ups
    The first merge named each device after its first finger (X0, X2) and took that finger's
    drain and source. The power and headroom posts then found no device with drain OUT, gate XB and
    source VSS, because half the fingers of a device are drawn the other way round. The merge now
    takes the name, drain and source of the matching schematic device.

The operating point followed the node order
    With the devices in Magic's order, and XMC5 and XMC6 merged into one device, the channel had no
    operating point at tt and 0 C. ngspice fell back to a transient operating point that left OUT
    214 mV off and gave 29.6 dB. The same netlist with the schematic's device order and XMC5 and
    XMC6 kept apart gives 40.39 dB. In scratch decks, single changes as small as merging XMC5 and
    XMC6 or changing their junction areas by 0.3 um2 turned convergence on or off. The merge now
    keeps the schematic's order and its parallel devices.

No operating point at ss_cold in four channel benches
    The gain, cmrr, ac and neural benches carry no ``rshunt``. On the extracted OTA at ss_cold,
    ngspice fails every stepping method and the transient fallback leaves OUT 136 mV off: midband
    gain 38.23 dB, no CMRR value, 21.9 % residual, and an upper edge of 205 kHz that is not
    physical. The schematic converges there by true gmin stepping. With ``.option rshunt=1e16``
    added to scratch copies of those four benches (``build/try/benches``), the extracted OTA gives
    39.94 dB, 97.3 dB CMRR, 34.5 kHz, 0.043 Hz and 0.49 % at ss_cold, and the tt and ff_hot
    figures do not move. All channel benches now carry the shunt.

Input body buses coupled to each other
    In the input quads the two body buses ran side by side along every row. Magic found 10.3 fF
    between INNN and INPN and 5.2 fF between INNP and INPP. A source track now runs between the two
    body buses of every two-body set, and the couplings are 0.40 fF and 1.02 fF.

Input junctions smaller than the schematic
    The 0.58 um source and drain strips of the first pass doubled the junction area of the shared
    strips. At 0.29 um the input devices carry about half of the schematic's AS and AD. The ff_hot
    neural residual is 7.63 % on the extracted OTA against 16.9 % on the schematic, and the lower
    band edge at ff_hot is 1.33 Hz against 3.10 Hz (``signoff sim signoff/channel.toml neural ac
    --corner ff_hot --schematic``). The schematic's junction areas overstate the layout's.

First layout in the channel
    The first layout, drawn from the first-cut OTA, was put into a scratch copy of
    ``signoff/channel.toml`` with Magic's netlist finger by finger (``signoff sim ... gain neural
    startup ac --corner tt``). The gain fell from 40.1 to 38.8 dB, the neural residual rose from
    0.36 to 4.2 %, the upper edge at 70 C fell to 9.2 kHz, and the startup bench left OUT at VDD
    (-61.5 dB). The coupling of INNN and INNP to OUT (3.2 and 4.1 fF) explains the gain, as the
    note on input coupling above says. The start-up failure was not traced, because the OTA was
    redesigned before it was drawn again. On the second cut's merged extraction the startup row
    gives 40.29, 39.90 and 40.40 dB at tt, ss_cold and ff_hot in ``signoff run
    signoff/channel.toml``.


Model
-----

The figures here are from ``signoff sim signoff/channel.toml model --corner tt,ss_cold,ff_hot``
with the extracted OTA, and from the same bench's parameter files read back in Python.

Second pole fitted from the phase
    The OTA's second pole was first set from the phase of A at the crossover of beta A. The
    two-pole A then fell faster than the simulated one above 30 kHz (26.6 dB against 27.7 dB at
    100 kHz at tt) and the model's upper edge was 5.2 % low. With the simulated A itself in the
    closed-loop equation the edge came out 3 % high, so the closed loop has about 6 degrees more
    phase margin than beta A alone gives (69.9 degrees from the loop bench against 63.9). Both
    poles are now solved from abs(A) at its -3 dB point and at the crossover, and the upper edge
    agrees within 2.6, 0.9 and 2.5 % at tt, ss_cold and ff_hot.

Servo testbench settled in a false state
    The servo's own testbench holds VS at VCM through an ideal integrator that drives OUT. At
    ss_cold the operating point settled with OUT at -0.2 V and VCM at the supply, and the integrator
    read as a flat 0.0013 instead of 1/(s tau). The drive is now limited to 50 mV about VCM and the
    solver starts from mid-supply with the replica gates 0.1 V above it (``.nodeset``). OUT then sits
    3.3 mV below VCM as in the channel, tau is 125 s, and the model's lower edge at ss_cold is
    0.0303 Hz against 0.0307 Hz on the transistors.

Lower edge set partly by the input junctions
    Without the junction conductance of the input nodes the model's lower edge was 0.090 Hz at tt
    against 0.082 Hz. The body junctions of the input devices load INNN with 13 pS at tt and 1.3 nS
    at ff_hot. With that conductance in the input factors the edge agrees within 0.3 % at tt.
    At ff_hot the model gives 0.62 Hz against 0.79 Hz, because the OTA gain drops from 60.1 dB at
    10 Hz to 57.7 dB below 1 Hz there and the two-pole A holds its 10 Hz value. With the simulated
    A in the equation the edge is 0.81 Hz. A low-frequency doublet fitted to abs(A) gave 0.66 Hz,
    so it is not in the model.

Slow recovery from an offset step
    The same junction conductance leaves a slow tail after an electrode offset step. The input node
    keeps most of the step and discharges through its junctions with a time constant of tens of
    seconds at tt, and the servo follows with a lag. In the linear model OUT comes back within
    1 mV of VCM 218 s after a 20 mV step at tt, 1547 s at ss_cold and 3.2 s at ff_hot, so the
    recovery is taken from the step alone over 20000 s at 20 Hz, as the 60 s record is too short.
    The model does not clip, and the step drives OUT 2.2 V from VCM in it.

Power split
-----------

The figures here are from ``signoff sim signoff/channel.toml power`` and scratch decks run the same way.

BSIM4 gives no terminal currents
    A first ``show m : id is ig ib`` printed question marks for ``is``, ``ig`` and ``ib``, which
    BSIM4 does not report. The split now takes ``id``, ``ibd``, ``ibs`` and ``vds``. A scratch
    deck with forward-biased junctions at 70 C showed that ``id`` runs from whichever terminal acts
    as the drain, so it takes the sign of ``vds``, and all four figures are in the NMOS frame. With
    that the sum of the terminal currents on VDD matched the source current to 5e-8.
    ``tests/cases/devices/supply.spice`` keeps the case, with a PMOS whose drain on VDD acts as its
    source.

Cut device names in ``show``
    ``show`` prints 21 characters of each name, so the two contact heads of one xhigh_po resistor
    (``...x0.rend1`` and ``...x0.rend2``) came out with one name and one model. Setting
    ``altshow`` before the second ``show`` gives whole names. The first ``show``, which the
    output-stage currents read, is unchanged.

Title card in the listing
    ``listing e`` lists the title as card 1 when it is not a comment. The hand-written test
    listings start that way, and the element reader took the title for an element of no known
    kind. Card 1 is now skipped.

Crossing at fs and 70 C
-----------------------

The crossings run found that at process fs, 0.5 V and 70 C the channel lost its gain. These notes
give the cause, the attempts and the fix. Every figure is from a channel with the OTA extracted
from the layout of the attempt (``make extracted``) and the bias, analog ground, feedback networks
and servo from their schematics. Figures at fs_hot come from ``signoff sim crossings/crossings.toml
gain ac aol headroom power loop --corner fs_hot --samples 0 -j 2``, figures at the three corners
from ``signoff sim signoff/channel.toml BENCH --corner tt,ss_cold,ff_hot --samples 0 -j 2``, and
mismatch figures from the same command with ``--corner tt --samples 30``. Node voltages and device
currents come from scratch copies of the headroom deck with ``op`` and ``show m``, run directly in
ngspice, and none of them is kept.

Cause
~~~~~

The kit's fs corner moves the lvt PMOS further than its ff corner does: vth0 by +0.155 V and u0 by
+10 %, against +0.09 V and +7 % at ff. The lvt NMOS is slow there (+0.027 V, -5 %). At fs and 70 C
the lvt PMOS is therefore the fastest of any corner that is run, and every PMOS diode biased at the low
density that ss_cold needs falls under 4 UT (118 mV). In the operating point of the first OTA:

.. list-table::
   :header-rows: 1

   * - diode
     - role
     - source-drain voltage at fs_hot
     - at ff_hot
   * - XMB2
     - VBP
     - 62 mV
     - 104 mV
   * - XMPA1, XMPB1
     - PMOS input pairs
     - 15 mV
     - 40 mV
   * - XMSR
     - steering replica
     - 15 mV
     - 36 mV
   * - XMYR
     - output mirror replica
     - 16 mV
     - 36 mV
   * - XMC3
     - common-mode mirror
     - 10 mV
     - 55 mV

The one that matters is XMC3. XMC4 carried 10.5 nA against 2.7 nA in XMC3, so the common-mode loop
settled with XA at 168 mV and XB at 238 mV against R at 266 mV. MN5 fell to 18 nA and MN6 to 173 nA
(power testbench), the trims sank 0.9 uA each, and the open-loop gain was 40.3 dB. XMYR under 1 UT
put VBY so low that Y rose to 0.50 V and MP7 kept 4 mV. The VBP sources ran 23 % above their ratio
(XMB6 126 nA against 102 nA in XMB2), which costs little on its own.

Two scratch copies with behavioural sources showed this. Holding the drain of XMB2 at 0.25 V by an
ideal loop, so that every VBP source kept its ratio, made fs_hot worse (OUT at 0.49 V, MN5 at
0.5 nA). Doing the same to XMC3 alone brought XA and XB to 267 and 269 mV, MN5 and MN6 to 428 and
444 nA and Y to 0.345 V. So the fix belongs in the OTA and not in ``mbf_bias``.

A PMOS diode cannot hold 4 UT at both ends. At one density the source-gate voltage of an lvt diode
with its body on its gate spans about 270 mV from ss_cold to fs_hot (295 mV to 25 mV at 8 nA on
W/L = 10, in a scratch deck of the diode alone), while the window is 356 mV at ss_cold (0.45 V less
4 UT for the device under it) down to 118 mV at fs_hot, only 238 mV. A plain pfet_01v8 spreads
about 150 mV but needs 0.61 V at ss_cold. XMC3 therefore runs as dense as ss_cold allows, with
about 2 UT for it at fs_hot, and MP7 is sized so that its own source-drain voltage, not its replica's,
keeps 4 UT there.

Attempt 1
~~~~~~~~~

XMC3 and XMC4 went from W = 20, L = 2 to W = 2, L = 2, and XMYR from W = 40 to 60, so MP7 is five
times XMYR instead of 7.5 and Y sits lower at every corner.

- fs_hot: midband gain 39.74 dB, upper edge 35.7 kHz, lower edge 0.65 Hz, open-loop gain 56.44 dB,
  common-mode margin 52.3 degrees, MN5 and MN6 316 and 335 nA, MP7 headroom 6.9 mV.
- tt, ss_cold, ff_hot: midband gain 40.33, 39.84, 40.38 dB, open-loop gain 60.68, 57.58, 60.06 dB,
  common-mode margin 106.9, 111.7, 62.8 degrees.
- 30 samples: MN5 from 220.6 to 401.3 nA, servo output up to 55.8 mV, CMRR at least 64.6 dB.

Every row was met, but not kept. The smallest MN5 of the samples fell from 258 to 221 nA against
the 200 nA row, the common-mode margin at fs_hot was 2.3 degrees from its row, and the tables put
XMC3 at 0.361 V at 11 nA at ss and 0 C, above the 0.356 V budget of ``mbf.size``.

Attempt 2
~~~~~~~~~

XMC3 and XMC4 at W = 4, L = 4, the same density as attempt 1 on four times the area.

- fs_hot: midband gain 39.74 dB, upper edge 38.5 kHz, open-loop gain 56.45 dB, MN5 and MN6 348 and
  365 nA, MP7 headroom 20.3 mV, and a common-mode margin of 45.4 degrees, which misses its row.
- tt, ss_cold, ff_hot: common-mode margin 106.0, 111.0, 59.5 degrees. 30 samples: MN5 from 260.8 to
  386.5 nA.

The larger gates load P, and at fs_hot the trims sink 0.8 uA, so the loop crosses near 80 kHz. Its
loop gain is flat between the zero of XRCM and XCCM (16 kHz) and the pole that XRCM makes with the
gates of the trims, which falls close to the crossover with 1 MOhm.

Attempt 3
~~~~~~~~~

XRCM went from L = 175 um to 70 um (0.4 MOhm), which lowers the flat part of the loop gain and moves
that pole up. With XMC3 and XMC4 at W = 4, L = 4 the common-mode margin was 70.9 degrees at fs_hot
and 92.1, 95.0, 79.9 degrees at tt, ss_cold, ff_hot. The tables still put XMC3 at 0.365 V at ss and
0 C, so it was widened:

- W = 6, L = 4 (0.351 V in the tables) met every row at fs_hot, but the aol testbench at ss_cold
  gave no value. Its operating point failed gmin and source stepping and fell back to a transient
  one, and the post found no crossover.
- W = 8, L = 4 (0.340 V) converges at every corner and is kept.

Result
~~~~~~

With XMC3 and XMC4 at W = 8, L = 4, XMYR at W = 60 and XRCM at 70 um, every row is met at fs_hot:

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - midband gain
     - 33.97 dB
     - 39.74 dB
   * - upper band edge
     - 12.8 kHz
     - 36.6 kHz
   * - lower band edge
     - 2.68 Hz
     - 0.65 Hz
   * - OTA open-loop gain
     - 40.29 dB
     - 56.45 dB
   * - common-mode loop phase margin
     - not run
     - 73.1 deg
   * - MN5 and MN6
     - 18, 173 nA
     - 322, 341 nA
   * - MP7 headroom above 4 UT
     - -114.4 mV
     - 9.8 mV
   * - current-source headroom above 4 UT
     - 46.0 mV
     - 51.6 mV

XMC3 now sits at 58 mV at fs_hot and XMC1 keeps 29 mV above 4 UT at ss_cold. The VBP diode still
sits at 62 mV at fs_hot, so the VBP sources run about 23 % over their ratio there. The open-loop
gain (0.45 dB above its row) and the MP7 headroom are the tightest figures at fs_hot. Y now sits at
0.18 V at tt instead of near VCM. The whole ``signoff run signoff/channel.toml -j 2`` meets every
row at tt, ss_cold, ff_hot and over the 30 samples, and ``signoff run signoff/ota.toml -j 2`` passes
DRC, LVS and extraction.

Scratch operating points without signoff's init
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A scratch copy of the headroom deck run directly in ngspice gave VBY at 94 mV at ss_cold, where the
testbench run by signoff gave 102 mV. signoff writes a ``.spiceinit`` with ``set ngbehavior=hsa``
for the kit, and without it ngspice reads the kit's models differently. The scratch decks now run
with the same init lines.

Well leakage
------------

The input nodes of the OTA are wells. INNN and INPN are isolated p-wells over the deep n-well on
VDD, INNP and INPP are n-wells over the substrate on VSS. Each floats on a pseudo-resistor and on
the junctions of its devices, so a well junction current moves its DC level. These notes record
how the well junctions came into the simulation. Every figure is from the channel with the
extracted OTA and the other blocks as schematics, unless a note names a scratch deck.

The wells testbench
~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/channel.toml wells`` runs ``python3 -m mbf.wells_bench``. It takes the run's
header and netlist, places a well diode beside every well of the netlist in its own copy, and
runs the channel's operating point once without and once with the diodes:

- the drawn OTA's wells come from its layout, as ``make extracted`` lists them in
  ``build/layout/mbf_ota_wells.spice`` (see ``doc/layout.rst``),
- the wells of ``mbf_bias`` and ``mbf_servo`` come from the geometry in the comment of each CJ
  estimate, which now names the well kind.

The diodes are the kit's own cards without series resistance
(``sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor`` for a p-well over deep n-well,
``sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor`` for an n-well over the substrate), which
the kit's RF diode macros also use. They are included from the PDK and never copied. Their area
and sidewall saturation currents, emission coefficient, band gap and XTI are those of the combined
library's cards. Their capacitance multipliers are set to zero, because the extraction and the
schematic estimates already carry each well's capacitance.

Figures from ``signoff sim signoff/channel.toml wells --corner tt,ss_cold,ff_hot --samples 0 -j 2``:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - current into INNN and INPN (p-well)
     - 26.4 fA
     - 0.73 fA
     - 7.54 pA
   * - current into INNP and INPP (n-well)
     - -7.1 fA
     - -0.45 fA
     - -2.67 pA
   * - shift of INNN and INPN
     - +1.90 mV
     - +1.79 mV
     - +5.41 mV
   * - shift of INNP and INPP
     - -12.2 mV
     - -9.2 to -9.4 mV
     - -34.9 mV
   * - PMOS body offset (INNP shift less INPP shift)
     - 0.027 mV
     - 0.164 mV
     - -0.0002 mV
   * - shift of VS
     - 0.16 mV
     - 0.99 mV
     - 0.02 mV
   * - VS against VCM, with the wells
     - 0.43 mV
     - 1.53 mV
     - 0.95 mV
   * - largest input body forward bias, with the wells
     - 31.3 mV
     - 59.4 mV
     - 50.1 mV

The matched input wells have equal areas in the layout (2517 um2 and 481.5 um of edge for each
p-well, 2102 um2 and 366 um for each n-well), so the shifts are common mode and the offset that the
servo must cancel is under 0.2 mV. The PMOS input wells lose the most, because those nodes have
the smallest conductance (about 0.6 pS at tt). Over the 30 samples at tt VS stays within 54.1 mV
of VCM with the wells (54.2 mV without), and the largest shift of VS is 0.40 mV. The same samples
at ss_cold reach 58.0 mV, which no row holds because mismatch rows run at tt.

The figures of this section were taken on the OTA before its resize for fs at 70 C. On the resized
OTA the whole ``signoff run signoff/channel.toml`` gives VS 1.24, 2.37 and 0.10 mV from VCM at tt,
ss_cold and ff_hot with the wells in, 55.5 mV at worst over the samples, and a largest input body
forward bias of 31.3, 59.5 and 50.1 mV.

The whole ``signoff run signoff/channel.toml -j 2`` passes with the three rows of the wells
testbench (``well_leakage_servo_headroom``, its mismatch row and ``input_body_forward_bias``) and
gives the same figures, and ``signoff run signoff/ota.toml -j 2`` still passes.

At ss_cold about half of each diode current is the 1e-15 S of gmin that ngspice puts across every
junction (0.43 fA at 0.43 V), so those figures are upper estimates.

Attempt 1: the combined library's diode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A scratch deck with the combined library at tt and
``XD a c sky130_fd_pr__model__parasitic__diode_pw2dn area=2000 perim=200`` swept with c at 0.25 V
gave the current at c (1.93e-14 A at 0.1 V of reverse bias, 27 C) and exactly zero at a, at every
bias. Area in m2 makes the current vanish, because the card's saturation currents are per um2.

The card has rs = 900e-12 divided by the area, so the internal node behind rs is joined to a by
2.2e12 S for 2000 um2. The voltage across rs would be the junction current over that conductance,
about 1e-26 V, far below the resolution of a double at 0.25 V. The internal node rounds to a
exactly and the branch current is zero, while the diode current at c still flows. The ratio of
that conductance to the saturation current is 1/(rs js), whatever the area or the instance
multiplier, so no instance parameter, diode split or orientation can mend it. An absolute
tolerance of 1e-20 and the KLU solver gave the same zero at a. The _defet variant and the
n-well card of the combined library carry the same resistance. This is the likely cause of the
false operating point of the first cut (node R at 81 mV).

Attempt 2: the kit's cards without series resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same sweep with the ``_noresistor`` cards conserves current: 2.03e-14 A in and out at 0.3 V of
reverse bias and 27 C, 5.63e-12 A at 70 C, for 2000 um2 and 200 um.

Run by plain ngspice, without the settings that signoff gives every run (``ngbehavior=hsa`` among
them), the sweep gave 4.5e-15 A at zero bias and 5.3e-13 A instead of 6.9e-13 A at 0.1 V forward.
The Newton loop stopped after one step, because a current error of 1e-13 A is inside the default
absolute tolerance of 1 pA. An absolute tolerance of 1e-20 gave the exact curve. Under signoff's
settings the sweep and the channel's operating point are the same at 1 pA and at 1e-18 A, so the
testbench keeps the default.

Attempt 3: the diodes in every testbench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three ways of putting the diodes into the netlists that every testbench simulates failed:

- Diode lines added to the merged extraction of the OTA. Signoff refuses the netlist as no
  extraction of the cell, since the schematic holds no diode and the layout must match it.
- Diode lines in a schematic cell beside the OTA, or in wrapper cells. Signoff writes every diode
  line on a ``sky130_fd_pr__`` model in a cell as a subcircuit call, as the combined library's
  diodes are subcircuits, and ngspice then stops on an unknown subcircuit.
- A wrapper subcircuit in a ``spice.include`` file, called from a cell. Signoff requires every
  subcircuit that a cell uses to come from the cell's files, another cell or the kit.

The diodes therefore stand in the wells testbench alone. The other testbenches still carry the
wells' capacitance and no junction current.

Open points
~~~~~~~~~~~

- The kit's cards give the well junctions more capacitance than Magic's 0.12 fF/um2. By the cards'
  formulas at tt and the reverse bias of the operating point, an input p-well of 2517 um2 holds
  about 0.96 pF against Magic's 0.30 pF, and an input n-well about 0.33 pF against 0.25 pF. This
  was not simulated. It would add about 0.65 pF to each NMOS input node (4.4 pF today).
- The n-well of each feedback network's pseudo-resistor (node MID) has neither a capacitance
  estimate nor a diode.
- The p-wells XA and XB and the n-wells Y and P inside the OTA get diodes in the testbench. The
  deep n-well and the n-well rings on VDD do not, because their current flows between the rails.

Records
-------

These notes cover how the figures of the documents are kept. No channel figure is given here.

Well diode cards
~~~~~~~~~~~~~~~~

The wells testbench uses the kit's noresistor ``.model`` cards (``pw2dn_noresistor`` and
``ps2nw_noresistor``). That is the project's choice, and not a limit of signoff. The combined
library's ``pw2dn`` is a subcircuit with a series resistance of 900e-12 over the area, and in the
scratch sweep of attempt 1 (Well leakage) it gave zero current at the anode while the cathode
carried it, so those cards were set aside. A cell can call the subcircuits as X lines, but signoff
writes a D line on a ``sky130_fd_pr__`` model inside a cell as a subcircuit call, so the noresistor
cards stand in the wells testbench's own copy of the netlist. The subcircuits were not tried in a
cell. The two 'tool:' rows of ``signoff/pending`` on this and on the "schematic" label are dropped:
signoff labels a row "schematic" whenever one of its cells has no layout, which is true while four
blocks are schematics.

Junction temperature of the noise estimate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The noise post counted each input junction as its net current plus 2nUT times its conductance,
with 2nUT fixed at 0.077 V (n = 1.3 at 70 C) at every temperature. It now takes UT from the bench
temperature (``SIGNOFF_TEMP``), so at the tt noise corner the conductance term is 13 % smaller
than before. The model bench calls the same function without a temperature and gets the run's own
from the environment. Only the junction shot estimate of the noise figure changes.
``signoff sim signoff/channel.toml noise model --corner tt -j 2`` on this change (OTA extracted,
other blocks schematic) gives 15.96 uVrms at tt against 15.97 uVrms in the whole run at commit
c3c90cf, and the model's noise 15.31 uVrms against 15.32 uVrms.

Generated tables
~~~~~~~~~~~~~~~~

``make docs`` (``python3 -m mbf.docs``) types out the results tables of ``README.md`` and
``doc/datasheet.rst`` between marked lines, from ``build/signoff/*/report.json`` and the
``spec/values.csv`` beside each report. The marked lines name the configuration, the verdict and
the commit that ``make signoff`` records beside the report ("not recorded" for a run made by hand).
Every row of the report's spec check appears, stretch rows included, and the script refuses a
report whose items it cannot parse or whose ``values.csv`` disagrees with an item's count, worst
value or range. The netlist label comes from the configuration's cells and the report's inputs,
and is checked against the report's notes on cells simulated from schematics. signoff writes one
such note for each group of testbenches, naming only the cells that those testbenches use, and ends
a long list in "and N more". The first form of the check asked each note for every cell without
layout and refused the run at c583c10, whose recovery and model testbenches add the reset cell and
the servo hold. A note must now name only cells without layout, and no more of them than there are.
The figures that stay hand-written (power split, crossings, layout) name their run. The tables
committed now are those of the runs at commit c583c10.

Device regions and servo range
------------------------------

The headroom testbench judges every MOS of ``mbf_bias``, ``mbf_ota`` and ``mbf_servo``. Each
role has a rule in ``mbf/post.py`` that finds its devices by the nets on their terminals, and a
device that fits no rule, or more than one, fails the post. A current source or gain device must
have a drain-source voltage of 4 UT and a diode a gate-source voltage of 4 UT, with UT taken at the
testbench's temperature. Three roles are exempt, because they are biased neither as a source nor
as a diode:

- the pseudo-resistor chains of the servo;
- their replica diodes (XMS7 to XMS9, XMS12), whose gate voltage sets the conductance of a square
  in a chain that runs at a drain-source voltage near zero;
- the fast-settle switches, found by a gate on FS or on the internal reset RS, and the limiters of
  ``mbf_hold``, which carry current only during a reset.

The post's log names the worst device. The same testbench gives ``pmos_mirror_ratio``, the
current of XMPA2 over XMPA1 (or of the B side), whichever is farther from 1.

The figures below come from the whole ``signoff run signoff/channel.toml`` and from ``make
crossings``, both at commit c583c10, with the OTA extracted and the other blocks as schematics. Trial figures marked "schematic trial" come from the same testbenches run with
``--schematic`` on a trial netlist at the corner named.

.. list-table::
   :header-rows: 1

   * - corner
     - worst device
     - margin over 4 UT (mV)
     - others under 4 UT
     - PMOS mirror ratio
   * - tt
     - XMS0 (servo tail)
     - 4.4
     - none
     - 1.03
   * - ss_cold
     - XMS0 (servo tail)
     - -56.6
     - XMS1
     - 0.87
   * - ff_hot
     - XMYR (output replica)
     - -92.1
     - XMSR, XMPA1, XMPB1, XMS15, XMS17, XMS2, XMC3, XMB2
     - 1.77
   * - ss_cold_lowrc
     - XMS0
     - -56.6
     -
     - 0.87
   * - ff_hot_lowv
     - XMYR
     - -84.3
     -
     - 1.68
   * - sf
     - XMS1 (servo pair)
     - -72.6
     -
     - 0.95
   * - fs
     - XMYR
     - -55.0
     -
     - 1.33
   * - fs_hot
     - XMYR
     - -107.5
     -
     - 3.51

Over the 30 samples at tt (the same headroom run at c583c10) the smallest margin is 0.31 mV (XMS0)
and the mirror ratio stays between 1.013 and 1.065. ``bias_headroom`` and ``pmos_mirror_ratio`` are open.

PMOS diodes
~~~~~~~~~~~

At one current density the VSG of an lvt PMOS diode moves by about 300 mV from ss_cold to ff_hot:
XMPA1 has 333 mV at ss_cold and 40 mV at ff_hot, XMSR 333 and 27 mV, XMYR 331 and 26 mV. The sink
under each diode needs 94 mV at 0.45 V, so the diode may take at most 356 mV at ss_cold, and 4 UT
asks 118 mV at ff_hot. The window is 238 mV, so no width meets both corners.

- Halving the PMOS pair (W = 280 um) raised the ff_hot ratio only to 1.44, while XMNA3 fell
  8.8 mV under 4 UT at ss_cold and the open-loop gain at fs_hot fell by 0.4 dB (schematic trial).
  It was not kept.
- XMB2 sets VBP with its body on its own gate, so its forward bias is largest at ss_cold. The pair
  diodes cannot do the same, because their bodies are the inputs.
- XMYR with its body on VBP instead of VCM, at W = 12, 20 and 30 um, kept 127, 109 and 91 mV at
  ff_hot. MP7, whose body is its own drain Y, then lost its source-drain voltage (14, 37 and
  78 mV at ff_hot) and MN5 fell to 165 nA at W = 12 um (schematic trial). XMYR's body must sit
  where MP7's does. XMSR's body must match those of XMSA and XMSB for the same reason.
- XMC3 and XMC4 at W = 4 um gave XMC3 120.5 mV at ff_hot and left XMC1 107 mV at ss_cold. XMB2 and
  every VBP mirror at half width gave XMB2 117.4 mV at ff_hot and XMB3 106 mV at ss_cold
  (schematic trials). Neither moves the row while the diodes above stay under 4 UT, and both
  would fall short again at fs_hot, where the lvt PMOS is faster than at ff. Neither was kept.

Servo amplifier
~~~~~~~~~~~~~~~

The tail node T sits at VCM less the VGS of XMS1, and the drain of XMS2 is VS, which rests at VCM,
so the drain-source voltage of XMS2 equals that VGS. 4 UT on XMS0 and on XMS2 asks for a VGS of at
most 131 mV at ss_cold and at least 118 mV at ff_hot. At one density the pair's VGS moves from
188 mV to 73 mV between these corners, so this amplifier cannot meet both and is unchanged.

Servo replica feeds
~~~~~~~~~~~~~~~~~~~

XMS5 and XMS10 had 79 and 88 mV at ss_cold, because G and H sit one replica VGS (146 and 141 mV)
above VCM and OUT. The resistor replicas XMS7 to XMS9 and XMS12 are now four times wider at the same
current, 5 pA per square, so G and H sit 110 and 103 mV above them. XMS5 and XMS10 have 115 and
125 mV at ss_cold, and the chains are about 0.9 TOhm each at tt. With the stronger steering
below, the lower band edge at tt falls from 0.073 to 0.058 Hz and at ss_cold from 0.031 to
0.022 Hz, and the startup row gives 39.99 dB at ss_cold. The diodes XMS15 and XMS17 keep 50 and 70 mV at ff_hot.

Servo range under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~

Before this change the 30 samples gave VS - VCM an RMS of 25.2 mV and a worst of 55.2 mV. A
linear fit of VS - VCM against gm times the threshold shift of each matched pair leaves 1.6 mV
RMS and gives about 1.5 mV per nA of imbalance between XA and XB. The largest sources are the
NMOS pair's sources XMPA3 and XMPB3 (8.0 nA RMS, about 12 mV) and the NMOS inputs XMNA2 and XMNB2
(7.4 nA, about 12 mV), then XMPA2, XMNA1, XMNA3 and the bleed at 5 to 7 mV each. Halving these at
their source would take four times their area, so the steering was made stronger.

The steering replica now carries 100 nA and XMSA and XMSB 200 nA, all at L = 4 um, and the bleed is
cut to 290 um so that XA and XB carry the same sum at tt. Over the 30 samples VS - VCM now has an
RMS of 10.5 mV and a worst of 22.4 mV (sample 21), so the 60 mV bound lies 5.7 sigma out.
The reset cell's devices take their own mismatch draws, which moves every sample. In the headroom
testbench over the 30 samples at commit c583c10 (``signoff sim signoff/channel.toml headroom
--corner tt --samples 30``) VS - VCM has an RMS of 9.3 mV and a worst of 27.7 mV (sample 2), 2.3 mV
inside the 30 mV half-range row.

- Three times the steering current on 2 um devices gave 6.6 mV RMS and 15.4 mV at worst, but the
  open-loop gain at fs_hot fell to 54.99 dB against the 56 dB row. At the fast PMOS corners the
  steering replica runs near 10 mV, XMSA carries several times its share, and the trims take the
  excess (1.35 uA at fs_hot), which adds to the conductance at XA.
- Two and a half times on 4 um devices gave 54.76 dB at fs_hot (schematic trial), where the kept
  design gives 55.12 dB on the schematic and 56.10 dB extracted.

The servo loop gain follows the steering. At ff_hot the chain's conductance is set by its
junctions rather than by the replica, so the lower band edge there rose from 0.79 to 1.26 Hz, and
the 1 Hz stretch row at 70 C is missed at ff_hot and at ff_hot_lowv (1.07 Hz). Chains of nine
devices instead of three only moved the ff_hot edge from 1.90 to 1.73 Hz and took the upper band
edge at ff_hot down to 15.9 kHz (with three times the steering), so they were not kept. The source junction of the wider XMSB loads VS with about 6 nA at ff_hot, and the output
offset there is 5.4 mV. The OTA grew from 196.7 by 731.3 um to 196.7 by 763.3 um.

Recovery and fast settle
------------------------

The channel resets itself when OUT reaches a rail, and the FS input starts the same reset from
outside. During a reset a switch in each feedback network returns its input node to its
reference, a switch holds OUT at mid-supply, and the servo holds its state. The reset cell
``mbf_settle`` contains the rail detector, the pulse timer, the output hold and the gate boost
for all the switches. Every figure below is from ``signoff sim signoff/channel.toml BENCH --corner
tt,ss_cold,ff_hot --samples 0`` with the OTA extracted and the other blocks as schematics, unless
a note says otherwise.

======  =========  ==================================================================
pin     direction  function
======  =========  ==================================================================
FS      input      high: all four input nodes reset to VNB or VPB, OUT held at VDD/2,
                   servo held. Tied to VSS for normal recording
======  =========  ==================================================================

A reset that the detector starts lasts 160 to 220 ms over the corners, because the electrode tail
(below) keeps moving the pad for about five of its 27.5 ms time constants after a step. Only a
reset that outlasts the tail leaves OUT near VCM at release, and a long reset lets the switches be
weak, so their off conductance stays far below the pseudo-resistor's.

Reset cell
~~~~~~~~~~

Two detectors compare OUT with thresholds taken from the divider taps. On the low side an lvt
NMOS with its source on OUT runs against a diode copy with its source on VNB, and both carry the
current of one VBP unit, so DL falls once OUT is below about VNB at any corner and supply. The
high side is the PMOS mirror image on VPB, fed from VBS units. In normal recording OUT stays
within about 100 mV of VCM, well clear of both.

A detection sets a latch, and the latch output ORed with FS is the internal reset RS. The pulse
timer ends the pulse: capacitor A (two 2.5 pF units) rests at VDD and is run down during the pulse
by a series string of twenty lvt devices (W=1, L=20) at VBS, about 5 pA, until an NMOS at VBS
density trips against a VBP unit. The trip follows VBS, which falls where the string current
rises, so the pulse varies less than the current. A second timer of the same build, B, runs after
each pulse and blocks the next one until as long again has passed. A channel whose OUT stays past
a threshold after release is therefore reset half of the time, and the servo runs in the other
half, rather than being held in reset.

The input switch is one lvt NMOS (W=0.42, L=8) from X to Z in each network, with its gate on RH.
RH is bootstrapped from a 2 pF capacitor to about twice VDD during the reset and held at VSS
otherwise, so the same device conducts on the VPB side and is held off by VNB or VPB of reverse
gate drive on both sides. The devices on the boosted nodes are standard-Vt, and RH holds over the
whole pulse at every corner (table below).

The output hold keeps OUT at VDD/2 during the reset, so that Cf holds its steady-state charge when
the reset ends. It has a divider of its own, two xhigh_po resistors of about 0.5 MOhm each, whose
lower end an lvt NMOS on RH (W=2, L=0.5) connects to VSS only during the reset, so it draws 0.5 uA
then and nothing otherwise. A second lvt NMOS on RH (W=1, L=0.5) joins OUT to the tap VH. Between
resets VH rests at VDD, so the off switch sees a reverse gate drive. The tap's 0.26 MOhm against the
OTA's current (below) leaves OUT a few mV from mid-supply. With the inputs on their references and
OUT on VCM, the OTA drives 8.1, 11.2 and 3.0 nA into the hold at tt, ss_cold and ff_hot (scratch
operating point of the extracted OTA with ideal sources on its inputs and output). The hold first
joined OUT to VCM itself, which oscillated (Output hold on VCM, below).

The servo holds rather than returning VS to VCM. While the inputs are reset, OUT says nothing about
the offset that the servo cancels, so integrating it would only wind VS up. The value held is the
correction from before the artefact, and it is still right once the input nodes are back at their
junction equilibrium. Returning to VCM would throw away up to 55.5 mV of correction (the worst
mismatch sample of the wells testbench) and leave the servo seconds of settling after every pulse.
RS pulls the gates G and H of the servo's two resistor chains low through two lvt switches in
series and a 2.5 nA limiter, so both chains are off whichever way OUT sits. These devices form
their own cell, ``mbf_hold``, called from the servo, so that the servo's sized devices stay those
that ``mbf.size`` holds an intent for.

Detector testbench
~~~~~~~~~~~~~~~~~~

``benches/settle.spice`` places the reset cell with the bias and the divider and drives OUT
through 10 MOhm, so that the output hold can take OUT to mid-supply. The source sweeps OUT to the low
rail at 2.5 V/s, holds it there for two pulses, then sweeps it to the high rail once the low time
has ended. The deck prints the thresholds (OUT where RS rises), the pulse, the low time and the
lowest RH during the pulse. It has no row.

=======  ==============  ===============  ==========  =============  ==========
corner   low threshold   high threshold   pulse (ms)  low time (ms)  RH min (V)
         (mV)            (mV)
=======  ==============  ===============  ==========  =============  ==========
tt       62.6            433.7            218.7       218.7          0.977
ss_cold  47.9            410.8            199.4       199.4          0.884
ff_hot   70.7            474.3            160.6       160.7          0.991
=======  ==============  ===============  ==========  =============  ==========

During the first pulse the source pulls about 25 nA out of OUT, two to eight times what the OTA
drives into the hold in the channel, and OUT sits 8.2, 8.9 and 7.6 mV below VCM at tt, ss_cold and
ff_hot.

Over the 30 mismatch samples at tt (``signoff sim signoff/channel.toml settle --corner tt
--samples 30``) the thresholds lie between 56.8 and 69.1 mV and between 418 and 446 mV, the
pulse between 196 and 253 ms, and OUT during the pulse between 4.5 and 10.7 mV below VCM. At the crossings (``make crossings`` at commit c583c10) the pulse ranges from 118 ms
(ff_hot_lowv and fs_hot) to 238 ms (sf), and natural_ms from 119 to 240 ms.

Recovery testbench
~~~~~~~~~~~~~~~~~~

``benches/recovery.spice`` holds both cases in one deck, as two transient runs of one ngspice
call. The second run changes the step and the FS pulse with ``alterparam`` and ``reset``. The
step is in the EMF behind the electrode model, 50 ms into the run, and a 0.1 mV tone at 1 kHz rides
on it throughout, so the runs keep a 20 us step (10 us in the second run). The runs last 0.6 s
and 0.45 s, at least 0.3 s and 0.18 s past the reset pulse. ``mbf.post recovery`` splits the record after
the reference time (the step, or FS falling) into tone periods and takes the end of the last period
whose gain is more than 1 dB from its value before the step, or whose mean lies more than 20 mV
from VCM. A record that is never back gives its span after the reference as a lower bound, and
only where that span already exceeds the row's limit.

=======  ==========  =========  ====================  ====================
corner   natural_ms  settle_ms  VS, natural (mV)      VS, settle (mV)
=======  ==========  =========  ====================  ====================
tt       220         219        7.4                   8.6
ss_cold  200         199        9.2                   7.2
ff_hot   161         160        3.7                   15.2
=======  ==========  =========  ====================  ====================

The VS columns give the largest distance of VS from VCM after the step.

The natural row is met at every corner, and both figures are the detector's pulse. A 20 mV step
drives OUT to the low rail within 20 us, the detector fires, and OUT is back within 20 mV of VCM in
the first tone period after the pulse. A copy of the deck with a -20 mV step, which takes OUT to
the high rail, gave 220, 201 and 161 ms at tt, ss_cold and ff_hot through the high-side detector
(``mbf.post``'s recovery time on its natural record). The fast-settle row stays open. The 200 mV step takes OUT
to the rail before the switches act, so the detector starts its pulse together with FS, and
settle_ms is the rest of that pulse after FS falls. A 1 ms reset alone would leave the electrode
tail (17.5 mV at the pad when FS falls, 2.3 V at OUT) to take OUT to the rail again.

At the end of the records OUT sits 3.0 to 5.8 mV below VCM at tt and ss_cold and 8.0 to 9.1 mV
above it at ff_hot, and drifts back toward VCM. The drift comes from the input nodes, whose junction
equilibrium lies about 50 mV from their references. At tt INNN and INPN sat at 24 mV before the
step against VNB at 76 mV, and INNP and INPP at 479 mV against VPB at 425 mV (a copy of the deck
that also saved the input nodes and RS). The reset takes them to the references, and they return
over seconds after it, which the servo takes up.

VS stays within 15.2 mV of VCM in every run and ends within 0.6 mV of it. VCM itself moves by at
most 8 mV below its rest during a reset and, in the fast-settle runs, by up to 18 mV above it while
the 200 mV step drives the input nodes, and it is back at rest after the pulse (the records of the
run above).

In the startup testbench the detector fires 0.45 ms after the supply ramp at tt, and the pulse ends
after 13 ms, short because capacitor A starts discharged. OUT is then 147 mV above VCM, 43 mV above
it at 0.4 s, where the testbench starts to measure, and the gain row is met at every corner (a copy
of the startup deck at tt that also saved RS from 0 s).

Before the reset cell (FS on VNB-side switches only) neither row was met: natural_ms and
settle_ms were lower bounds of 1249 and 198 ms at all three corners, and VS wound up to 112 to
274 mV from VCM. With FS low nothing but the pseudo-resistors and the servo brought OUT back, and
with FS high OUT stayed on the rail because INNP and INPP kept the step.

Electrode tail
~~~~~~~~~~~~~~

The electrode model loaded with 49.9 pF (two Cin) was run in plain ngspice after a 200 mV EMF
step. The pad takes 181.9 mV at once, 182.5 mV at 1 ms when FS falls and 187.8 mV 10 ms later,
and comes within 0.13 mV of 200 mV (20 mV at OUT with a gain of 130) only 136 ms after the step.
The tail, Rct(Cdl + 2 Cin) = 27.5 ms, is a 5.8 Hz pole and lies inside the band, so the channel as
signed off passes it in full: 17.5 mV left at FS falling is 2.3 V at OUT, and 12.2 mV is still
left 10 ms later. The 10 ms row is out of reach for any channel that keeps its lower edge below
5 Hz after FS falls. Only a lower edge raised to a few hundred hertz for tens of milliseconds after
the pulse would hold the tail under 20 mV at OUT, and that was not built. For the 20 mV step the
same tail is 236 mV at OUT and falls under 20 mV 68 ms after the step (by hand from the same
figures), so the 1 s row is not blocked by it.

Attempt 1: a transmission gate in every network
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An lvt NMOS and an lvt PMOS, both W=1 L=1, with the inverter for the PMOS gate at the top level.
A scratch operating point of the switch alone gave 9.2 MOhm on at ss_cold on the VNB side and
23 MOhm on the VPB side, against 9.2 GOhm and 0.23 GOhm off at ff_hot. With the switches off the
servo phase margin fell from 68.5 to 51.2 degrees at tt and from 69.5 to 49.8 degrees at ff_hot,
the lower edge at ff_hot rose from 0.79 to 1.79 Hz and the neural residual at ff_hot from 2.15 to
5.59 %. The power post also refused the inverter, which sat in no block, so the inverter moved
into the feedback cell.

The hold first pulled G and H straight to VSS. G then forward-biased the drains of XMS7 to XMS9,
whose p-well sits on VCM, and VCM fell by 26 mV at ff_hot during the pulse. A 2.5 nA limiter on each
pull-down brought the dip to 1 to 3.3 mV over the corners. The rest comes from XMS6, which still
takes its current out of VCM while XMS5 feeds the hold instead.

During a 1 ms pulse at ss_cold the VNB-side switch moved INNN from 190 mV only to 123 mV
(VNB 69 mV). That is 2 nA on average into about 30 pF, so the switch is slew limited in
saturation rather than RC limited.

Attempt 2: a PMOS switch for the VPB side
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each variant was run through the loop bench at ff_hot, where the VPB-side switch sees 80 mV of
off drive. The servo phase margin was 69.5 degrees without switches:

=============================================  ======================
VPB-side switch                                servo margin (deg)
=============================================  ======================
none (VNB side only)                           69.3
lvt PMOS W=0.42 L=8                            44.5
four of them in series                         50.1
eight of them in series                        54.0
one, n-well on X                               43.9
=============================================  ======================

The VNB-side NMOS (W=0.42 L=8, or W=2 L=1) alone moved the margin by under half a degree. The margin
does not recover in step with the PMOS length. Any conductance comparable to the pseudo-resistor
pulls INNP and INPP off their junction equilibrium and adds a second integrator to the servo loop,
as the analysis of an input return predicts. Between ss_cold (on) and ff_hot (off) the lvt PMOS
changes its conductance only about tenfold at this gate drive, against the thousands that a 1 ms
reset and an unchanged servo loop need. The switch therefore needs a gate beyond the rails.

Attempt 3: a bootstrapped NMOS gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The VNB-side NMOS on all four nodes, with its gate lifted above VDD by a capacitor in each network.
In the first cut the PMOS that recharges T had its gate on FS, so it turned on as soon as T rose
above VDD and FH reached only 0.59 V at tt. With its gate on FH, FH reached 0.96 V at tt and
0.88 V at ss_cold, but at ff_hot the short lvt devices that hold T and FH leaked the boost away
within microseconds and FH stayed at VDD. Stacked pairs of L=4 devices hold it to 0.92 V over the
pulse. With FS low, FH sits at VSS and the NMOS sees VNB or VPB of reverse gate drive, so its
leakage is far below the pseudo-resistor's on the VPB side as on the VNB side.

The NMOS of W=2 and L=1 costs the servo loop 4.3 degrees at tt, where the pseudo-resistor is
weakest against the switch's off conductance on the VNB side (the loop bench without the switch
gives the 68.5 degrees of before). W=0.42 and L=2 cost 1.3 degrees at tt, but left INNP 38 mV from
VPB at the end of the 1 ms pulse at ss_cold, where the switch is slew limited at about 4 nA into
about 30 pF. The
full reset was kept, because 64 degrees still leaves the servo row 14 degrees of margin.

Existing rows with the switch of attempt 3
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The change costs the worst CMRR sample 4.8 dB as well. Figures from the run named at the top of
this section, the cmrr samples from ``signoff sim signoff/channel.toml cmrr --corner tt
--samples 30``:

=============================  ==================  ==================  ==================
row                            tt                  ss_cold             ff_hot
=============================  ==================  ==================  ==================
midband gain (dB)              40.33               39.86               40.37
upper band edge (kHz)          46.4                38.1                51.1
lower band edge (Hz)           0.091               0.028               0.78
CMRR (dB)                      100.2               88.5                91.1
input noise (uVrms)            15.9
phase margin, main (deg)       69.5                79.2                72.6
phase margin, servo (deg)      64.1                84.5                69.4
supply power (uW)              2.33                1.89                3.12
open-loop gain (dB)            60.7                57.8                59.9
neural residual (%)            1.27                1.60                2.65
gain after power-up (dB)       40.30               39.92               40.39
=============================  ==================  ==================  ==================

The worst of the 30 CMRR samples is 59.5 dB (64.3 dB before the change).
The model, wells, headroom and cin testbenches at tt give 1.29 % for the model's upper edge,
1.11 mV of servo offset with the wells, 35.0 mV of largest body forward bias and an unchanged
17.6 % input capacitance share.

The whole ``signoff run signoff/channel.toml`` with this switch ended in SIGNOFF OPEN with the two
recovery rows as its only open items, and both planted faults are caught. Its mismatch rows give
48.97 mV of servo offset (47.21 mV with the wells) and 281 nA of least MN5 current, and the largest
input body forward bias is 67.0 mV, at ss_cold.


Attempt 4: rail detector, self-timed pulse and boosted switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This is the design described at the top of this section. The cell was first run alone with the
bias and the divider in a scratch deck like the detector testbench, and these failures were met
on the way.

- The timer switches. A standard-Vt PMOS (W=0.42, L=1) could not lift A at ss_cold, where A
  stayed at 17 mV with the gate at VSS. An lvt pair with both gates on the latch then leaked enough
  with its gate at VDD to hold A at 0.315 V at tt, above its trip, and B at VDD at ff_hot. Each
  switch is now a long lvt device (L=20) at the capacitor and a short one at VDD, with the node
  between them pulled to VSS while the switch is off, so the off leakage runs out of the capacitor
  rather than into it.
- A switch gated by RH deadlocked. With the pull-up of A gated by RH, the recovery testbench at
  ff_hot started from an operating point with the latch set and RH at 0.448 V, unboosted because T
  is only recharged through devices with their gates on RH. A never ran down, and the channel stayed
  in reset for the whole 0.7 s record with VCM at 0.12 to 0.2 V. The switch is now gated by the
  latch alone.
- The pulse length spread over the corners. With a string of eight 0.42 um devices (L=20) and an
  inverter as trip, the pulse was 119 ms at tt and 58 ms at ff_hot (none at ss_cold, see the first
  item). Twenty 1 um devices gave 251 ms at ss_cold and 78 ms at ff_hot, because the inverter
  tripped near 0.36 V at ff_hot. An operating point of single devices at VBS gave ff_hot to ss_cold
  current ratios of 2.7 (W=0.42, L=20), 1.8 (W=1) and 1.4 (W=4). With the NMOS trip at VBS
  density the pulse came to 220, 201 and 176 ms at tt, ss_cold and ff_hot, and to 219, 199 and
  161 ms with the final switches.
- The threshold ratio. With pull-ups at twice the replica current, the high threshold sat at
  444 mV at ss_cold against a 450 mV supply. At equal currents it is 411 mV.
- The testbench's edges. ngspice's ``meas`` found three edges of RS within 3 us of the first
  rise at tt, and one mismatch sample read RH at 0.44 V on the rising edge, where the trapezoidal
  integration rings for a few points. Edges are now found at 0.8 and 0.2 of VDD, each search starts
  1 ms after the edge before, and RH is read from 1 ms into the pulse.

The loop testbench places the blocks without the reset cell, so the servo margin below does not
include the load of the output switch and the two sense devices on OUT. Every other row below runs
the whole channel with the cell in it.

Existing rows with the reset cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The input switches now hold the servo margin within 1 degree of the channel without switches,
and the worst CMRR sample is higher than before FS was added. Figures from the run named at the top
of this section, the cmrr samples from ``signoff sim signoff/channel.toml cmrr --corner tt
--samples 30``:

=============================  ==================  ==================  ==================
row                            tt                  ss_cold             ff_hot
=============================  ==================  ==================  ==================
midband gain (dB)              40.33               39.85               40.37
upper band edge (kHz)          48.2                37.8                50.2
lower band edge (Hz)           0.0746              0.0301              0.782
CMRR (dB)                      99.1                89.0                91.4
input noise (uVrms)            16.0
phase margin, main (deg)       69.6                79.4                72.5
phase margin, servo (deg)      67.9                87.6                69.1
supply power (uW)              2.33                1.89                3.12
open-loop gain (dB)            60.7                57.7                60.0
neural residual (%)            1.28                1.60                2.18
gain after power-up (dB)       40.28               39.92               40.39
=============================  ==================  ==================  ==================

The worst of the 30 CMRR samples is 67.7 dB (64.3 dB before FS was added, 59.5 dB with the
switch of attempt 3). The reset cell draws 1.4, 0.9 and 33.8 nW at tt, ss_cold and ff_hot. The
headroom, model and wells rows are met at the three corners (``signoff sim
signoff/channel.toml settle headroom cin model wells --corner tt,ss_cold,ff_hot --samples 0``),
and the input capacitance share stays at 16.6 to 17.6 %. The largest input body forward bias is
66.6 mV at ss_cold, against 59.5 mV before FS was added. At the crossings fs, fs_hot and sf the
servo margin is 68.4 to 71.4 degrees and the lower edge at most 0.64 Hz (``signoff sim
crossings/crossings.toml loop ac neural --corner fs,fs_hot,sf --samples 0``).

Output hold on VCM
~~~~~~~~~~~~~~~~~~

The first output hold was one lvt NMOS on RH (W=1, L=0.5) from OUT to VCM. With it the fast-settle
run at tt gave 398 ms. A copy of the recovery deck with a 0.1 us step (trapezoidal) showed OUT and
VCM swinging together between 0.03 and 0.3 V, with a period of 25 to 50 us, for as long as the
reset lasted. Gear integration at 0.5 us showed the same, and only a 10 us step damped it, which is
numerical. VCM sets the bodies of the steering and output replicas XMSR, XMSA and XMYR, and VNB and
VPB through the divider, so tying OUT to VCM closed a loop through the OTA's open-loop gain. With
the testbench's 10 us step the swing also cleared the pulse latch at 50.94 ms while FS was high. The
low-time timer then blocked the detector, and a late pulse gave the 398 ms.

- FS was also fed into the set side of the latch, so that FS cannot clear it. The pulse then
  ran to about 265 ms and settle_ms to about 214 ms at tt, but the swing stayed, and every FS pulse
  would start a full detector pulse. Not kept.
- The hold got a divider of its own (Reset cell, above), and VCM no longer connects to the reset
  cell. A copy of the recovery deck at tt with a 0.5 us step (trapezoidal) kept VCM within 0.2475
  and 0.2519 V through the reset, the latch stayed set through FS, and OUT reached 0.251 V 1.1 ms
  after the step. This is the design. The same copy at ss_cold and ff_hot with a 0.2 us step
  through the first 25 ms of the reset kept VCM within 1.4 mV of its rest, with no swing, and RS
  held throughout. At ss_cold OUT took about 20 ms to rise from 32 mV to mid-supply, while the
  slew-limited input switches brought the input nodes to their references.

Recovery under mismatch
~~~~~~~~~~~~~~~~~~~~~~~

The recovery rows are corner rows. The recovery testbench over the 30 mismatch samples at tt
(``signoff sim signoff/channel.toml recovery --corner tt --samples 30``) shows that the release
of the reset moves OUT. The reset takes the two input nodes of each pair to one reference, while
the servo holds the correction it made for the pair's mismatch at the nodes' junction equilibrium.
When the switches open, the loop takes up that difference, and OUT steps away from mid-supply by
the OTA's input imbalance times the closed-loop gain. The input nodes then drift back to their
equilibrium over seconds, and OUT with them.

In 26 of the 30 samples natural_ms lies between 194 and 243 ms. In samples 9, 18, 20 and 28 OUT
settles 20.7 to 30.0 mV from VCM after the pulse and is not back within the 549 ms that the record
spans after the step, and the fast-settle case of the same samples is not back either. At the end
of the natural records OUT sits 13.6 mV RMS from VCM, so about one channel in seven needs more
than the pulse to come within 20 mV. VS stays within 34.8 mV of VCM in every sample. Resetting
the two nodes of a pair to one voltage removes the pair's own mismatch, so this step is inherent to
the reset. Only a servo that corrects the OTA during the reset, from the current that it drives
into the output hold, would take it up, and that was not built. The item is listed in
``signoff/pending`` as ``recovery_mismatch``.

Power testbench at one mismatch sample
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the whole run mismatch sample 27 of the power testbench at tt found no operating point. Dynamic
and true gmin stepping and source stepping failed, and the transient op left VBN at -2.6e12 V. The
same deck converged by hand, but not under the compatibility mode that signoff's ngspice runs with
(``ngbehavior=hsa``), and the circuit before the output hold's divider failed the same way. A
``.nodeset`` of 0.2 V on VBN now starts the operating point, and the sample gives 4.67 uA, near
the nominal 4.66 uA. The power testbench over the 30 samples at the three corners gives an MN5
current of 267.6 to 389.9 nA and an MN6 current of 261.5 to 395.6 nA (``signoff sim
signoff/channel.toml power --corner tt,ss_cold,ff_hot --samples 30``).

Model of the recovery
~~~~~~~~~~~~~~~~~~~~~

The transfer functions of ``mbf/model.py`` cannot show a recovery, because the artefact takes OUT
to a rail and opens the loop. The model therefore gained a time-domain form of the same network:
both electrodes, both pads, the four input nodes, OUT and VS, with the OTA quasi-static, OUT and VS
held at their rails, and FS adding the reset switches' conductance to each input node. It is solved
by backward Euler, whose first form set OUT straight to its rail when it clipped. That broke the
charge balance through Cf, and a test of the reset time constant caught it (OUT 0.135 V against the
0.102 V that the node's charge gives), so a railed OUT is now an algebraic row of the solve.

The model bench takes the new parameters from block decks: the rails of OUT and VS and the
switches' conductance from ``benches/model/recovery.spice``, and the servo's time constant with FS
high from a second reading of ``benches/model/servo.spice``. It runs the recovery testbench at the
same corner and prints both sets of figures, which ``make docs`` types into the datasheet.

The same model, with ideal parts and the plan's figures, gave the reasons that the recovery section
above records: after a reset OUT keeps the charge that Cf held while FS was high unless OUT is held
at VCM too, the electrode's 27.5 ms tail needs a reset about 150 ms long before the pad has settled
within 20 mV at OUT, and a residual that lies inside the detector's thresholds is left to the
servo, which takes seconds. With a 100 ms reset, OUT held at VCM during it and a detector at
+-170 mV, it gave 100 ms for the 20 mV step at tt.
