Servo notes
===========

These notes cover the replica-tracked servo resistor. Every figure is from the schematic. Channel
figures come from ``signoff sim signoff/channel.toml BENCH --corner CORNER -j 2`` on this branch.
Figures marked *standalone* come from a scratch deck of the servo alone, with an ideal 2.5 nA into a
copy of XMB5 and VCM held at VDD/2 by a source. Figures marked *contract* come from scratch copies of
the channel decks in which XMB4 is replaced by an ideal 2.5 nA source. Figures marked *core trial*
come from scratch decks built from the OTA, bias and benches of the parallel OTA redesign with this
servo. None of the scratch decks is kept.

Chain body on VCM drove OUT to the rail
----------------------------------------

The first chain had its p-well on VCM. The integrator amplifier's offset (5 mV at tt and 70 C,
12 mV at ff and 70 C, standalone) then puts every chain node off VCM, so every chain junction is
reverse-biased and its leakage flows through the chain. Standalone, OUT sat 22 mV above N at tt
and 70 C, and at ff_hot it reached the 200 mV limit of the deck's ideal OTA. The p-well now sits on OUT, so at DC every junction of the chain
has zero bias and OUT equals N.

Series devices do not linearize the chain
-----------------------------------------

A chain of devices with one gate voltage behaves as one long device. Its current at +50 mV and
-50 mV across it is 0.68 and 2.06 times the small-signal value, whether it has two, three or six
devices. The series devices are still needed, because the kit's models stop at L = 20 um for a
0.42 um device (L = 30 um and 40 um found no model).

Junctions set the hot end of the resistor
-----------------------------------------

With the p-well on OUT, each internal node of the chain has two junctions to OUT, and at 70 C they
carry most of the current. Chains of 1/20 um devices gave 76, 113 and 148 GOhm at tt with four,
six and eight devices, but 42, 46 and 48 GOhm at tt and 70 C (standalone, at a lower replica
current than now). The final chain of three 0.42/20 um devices gives 206 GOhm at tt and 105 GOhm
at tt and 70 C. Wider or more devices make it worse, so the chain uses the minimum width.

Replica diode out of saturation when hot
----------------------------------------

The replica is a diode, so its drain sits only VGS above VCM. At ff and 70 C, VGS is 33 mV
(1.1 UT), the diode passes 1 - exp(-VDS/UT) of its forward current, and the chains conduct about
1.5 times their design value. A higher current density would help there but not at ss_cold, where
G already sits at 0.38 V on a 0.45 V supply.

Narrow chain devices track the slow corner poorly
--------------------------------------------------

The chain (0.42/20 um) and the replica (84/4 um) fall in different model bins, which the ss corner
shifts differently. Against tt, the chain resistance rises 1.78 times at ss and 0 C where UT alone
would lower it by 9 %. A 1 um wide chain rose 1.47 times, at 2.4 times the junction area.

Start-up with one chain
-----------------------

With the chain gated from G alone, the start-up bench gave 37.9 dB at tt because OUT was still
105 mV above VCM 0.49 s after power-up. That chain's current grows only as exp(0.23 V/UT) when
OUT is above N. A second chain gated from H, a replica referred to OUT, grows as exp(V/UT) in
that direction, and start-up then gave 40.15 dB.

Servo amplifier at ss_cold
--------------------------

With plain lvt PMOS loads at 1.25 nA, D1 sat at 54 mV at ss and 0 C (standalone) and the
amplifier did not work. The loads now have their wells on D1, which puts D1 at 0.15 V, and the
input pair is 91 um wide, so that the tail keeps 36 mV.

Operating point at ss_cold
--------------------------

In the core trial at ss_cold, with both replica feeds (XMS5 and XMS10) in the D1 well, the
operating point failed (gmin and source stepping) and fell back to a transient one with VCM at
0.18 V. With either feed outside that well it converged. XMS10 now has its own diode XMS15 and
well D2, and the operating point converges at every corner tried.

Output loading
--------------

The first OUT-referred replica was three 84/4 um devices, with 450 fF of p-well estimated on OUT.
It lowered the upper band edge at tt from 45.9 kHz to 40.7 kHz, and in the core trial at ff_hot
it gave 18.0 kHz against 24.6 kHz with 85 fF. One device at a third of the current, with 155 fF on
OUT, gives 45.0 kHz at tt and 20.2 kHz in the core trial at ff_hot.

VBS branch above its current
----------------------------

The resistor follows the VBS branch, which is meant to carry 2.5 nA. XMB5 carries 4.7 nA at tt,
4.8 nA at tt and 0 C, 5.6 nA at tt and 70 C and 7.0 nA at ff_hot with this branch's bias, and
5.9 nA at tt, 6.9 nA at ff_hot and 2.4 nA at ss_cold in the core trial. The lower band edge moves
by the same factor, so at ff_hot it is 6.14 Hz on this branch against 3.88 Hz in the contract
decks.

Lower band edge at 70 C, attempt 3
----------------------------------

Attempt 3 for ``lower_band_edge_hot_stretch``. The analog ground taps were moved to the rails (the
NMOS-body networks returned to VSS and the PMOS-body networks to VDD) in a scratch copy. The lower
band edge at tt and 70 C stayed at 3.52 Hz (2.69 Hz in the contract decks), and with the servo
opened by a 10 TOhm resistor it stayed at 0.93 Hz. The input nodes do not follow the taps: each
one sits about 26 mV above its source rail at 70 C, where the forward current of its source
junctions equals the reverse current of its drain junctions, and the tap pseudo-resistor is far
too weak to move it. The row needs both a servo edge near 0.3 Hz at 70 C and smaller input
junctions.

Loop bench at tt and 0 C
------------------------

At tt and 0 C the loop bench finds no crossover for either loop (loop gains near 1e-7), with this
servo and with the previous one, so its operating point is wrong there. A copy of the bench with a
10 POhm shunt on every node (rshunt = 1e16) gives a main-loop margin of 89 degrees and a servo
margin of 89 degrees at 0.98 Hz. The contract deck's ac run at tt and 0 C needed the same shunt to
converge.

Neural record at ff_hot
-----------------------

The ``function`` row (at most 10 % residual at every corner) fails at ff_hot with 29.3 % on this
branch, where the lower band edge is 6.1 Hz. The contract deck, with the edge at 3.9 Hz, still gives
20.7 %, against 3.0 % at tt with the edge at 0.89 Hz. Both records pass the same 10 Hz to 5 kHz
band-pass before the fit, so the phase that a lower edge of a few hertz leaves above 10 Hz shows up
as residual. This row therefore
asks for a lower edge well under 3 Hz at ff_hot, below the servo target of 0.5 to 3 Hz.

Second pass
-----------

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

We raised the tail to 20 nA (eight units) and widened the pair to 728 um so that its density, and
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
amplifier has a gain near 10 there. We tried the following at ff_hot (scratch):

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
39.16 dB to 39.84 dB at ss_cold. We expect that the 20 nA amplifier slews VS up from 0 V eight
times faster, but did not check it. The well on N for the last chain device was left out of this
cut.

Junction bleed on G
~~~~~~~~~~~~~~~~~~~

To take replica current away only when hot, we tried a p+ to n-well diode from G to VSS, whose
forward current grows steeply with temperature (sky130_fd_pr__diode_pd2nw_05v5, scratch). With
area and perimeter in metres it carried 15 fA at ff_hot, and with them in microns the operating
point put G above VDD with 3.2 uA in the diode at tt. We did not pursue it, and the capacitor was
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
