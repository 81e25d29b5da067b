Architecture of the second cut
==============================

The first cut met every row at tt and did not work at ss_cold. Its output stage ran on the
difference of the pair currents, and its PMOS bias did not fit in 0.45 V at 0 C. This cut changes
the OTA and the bias to fix both, and recentres the input capacitor. The servo resistor follows a
replica current, and the analog ground is unchanged.

Blocks and ports
----------------

``mbf_ota`` gains four ports and ``mbf_bias`` one. The OTA keeps VCM, which now biases the body of
the fixed steering device.

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - change
   * - ``mbf_bias``
     - VDD VSS IREF VBN VBP VB4 VBS R
     - R is brought out for the OTA's common-mode loop
   * - ``mbf_ota``
     - VDD VSS INPN INPP INNN INNP OUT VS VCM VBN VBP VB4 R CMF CMT
     - R is the common-mode reference. CMF (comparator output) and CMT (trim gates) are the two ends
       of the common-mode loop, joined by ``mbf_channel`` and opened by the loop testbench

PMOS bias
---------

The lvt PMOS threshold is about 0.59 V at ss and 0 C by the kit's model cards, so a plain PMOS
diode at 100 nA leaves no room for the NMOS mirror under it. The reference diode XMB2 now has its
gate, drain and body on VBP. Its forward body bias equals its source-gate voltage, which limits
itself at the fast corner and helps most at the slow one. Every PMOS current source on VBP has its
body on VBP as well, so the mirror ratios hold. XMB2 runs at 3.3 nA per square.

The input pairs cannot take body bias, because their bodies are the inputs and sit within 25 mV
of their rail (design notes, Input bodies sit at their rails). They run at low density instead:
the PMOS pair at 270 nA on W/L = 560 and the NMOS pair at 700 nA on W/L = 170. The PMOS pair no
longer carries more current than the NMOS pair. A PMOS bleed source (XMPA4, XMPB4) supplies the
difference at XA and XB.

Output-stage current
--------------------

MNA4 and MNB4 no longer carry what is left of the pair currents. A common-mode loop holds the mean
of XA and XB at R, so MN5 and MN6 carry 333 nA (R is the gate of a copy of MN5 at 100 nA) and MNA4
carries the 20 nA of its replica XMB9.

- XMC1 and XMC2 (gates and bodies on XA and XB) feed the PMOS diode XMC3, which XMC4 mirrors into
  CMF. XMC5 and XMC6 (gates and bodies on R) sink the reference from CMF.
- XMC3 and XMC4 run at 5.5 nA per square, the densest that keeps XMC1 above 4 UT at ss_cold. The
  lvt PMOS is faster at fs than at ff, and at fs and 70 C a sparser diode falls under 1 UT, so the
  mirror leaves its ratio and the loop settles with XA and XB far below R.
- CMF drives the gates of two NMOS trims (XMC7, XMC8) that sink from XA and XB.
- The bleed is sized so that the trims carry about 90 nA at tt and ss_cold and 290 nA at ff_hot
  (operating points of the second cut's schematic, design notes, PMOS diodes at ff_hot).
  The trims can only sink, so the bleed must exceed the worst shortfall at every corner and sample.
- CMT carries 10 pF through 0.4 MOhm. The capacitor sets the dominant pole and the resistor a zero
  near 40 kHz, ahead of the XA pole. The trims' gates load CMT, and with 1 MOhm their pole fell
  inside the loop at fs and 70 C (design notes, Crossing at fs and 70 C, attempts 2 and 3).

MN5, MN6 and their replica XMB7 have their gates and bodies tied, which lowers the gate voltage of
MN5 at ss_cold to about 0.30 V (design notes, Steering by the load gate) and keeps the PMOS pair's
output above 4 UT.

MP7 and MP8 keep the body-driven mirror, with their bodies on Y. Their common gate VBY comes from a
replica of MP7 (XMYR, fed by XMYN) whose body sits on VCM. MP7 is five times XMYR, so Y settles
below VCM (0.18 V at tt in the scratch operating points of the design notes, Crossing at fs and
70 C). At fs and 70 C XMYR is under 1 UT and Y rises, and MP7 still has 4 UT
(``output_mirror_headroom`` at the crossings, ``doc/crossings.rst``). The rows
``output_stage_current_mn5`` and ``_mn6`` give MN5 and MN6 at every corner.

Offset steering
---------------

The tailed PMOS steering pair cannot fit between VDD and XA at ss_cold. It is replaced by two
PMOS sources with a common gate VSP, set by a replica (XMSR, fed by XMSN) whose body sits on VCM.
XMSA has its body on VCM and is sized for 100 nA. XMSB has its body on VS, so the servo steers
through its body. VS rests at VCM, where the servo integrator starts at power-up. A body-driven stage
left the servo output 40 to 100 mV away from VCM, and the start-up row failed at tt because the
integrator slews a few tens of mV per second (design notes, Start-up with VS away from VCM).

Budgets
-------

Currents at tt on the schematic with estimated loads, from the power testbench in
``signoff run signoff/channel.toml`` before the OTA was drawn and an operating point of that
schematic:

.. list-table::
   :header-rows: 1

   * - branch
     - current
   * - PMOS pairs, 4 devices
     - 4 x 270 nA
   * - NMOS pairs, 4 devices
     - 4 x 690 nA
   * - bleed, 2 devices
     - 2 x 425 nA
   * - steering, replica and pair
     - 50 + 2 x 100 nA
   * - trims, 2 devices
     - 2 x 90 nA
   * - MP7 replica
     - 44 nA
   * - MN5 and MN6
     - 2 x 316 nA
   * - supply, whole channel
     - 2.30 uW

Headroom at ss_cold is the smallest drain-source voltage of the current sources and gain devices
less 4 UT (94 mV at 0 C). The tightest devices are the PMOS-pair sinks XMNA3 and XMNB3 (the PMOS
diode takes 0.34 V) and the mirrors under the PMOS diodes (XMB3, XMSN, XMYN). The body-diode side
of the output mirror, MP7, has its own row, because its source-drain voltage is its body bias.

On the schematic with estimated loads (``signoff run signoff/channel.toml`` before the OTA was
drawn) the open-loop gain was 60.9 dB at tt, 57.8 dB at ss_cold and 58.4 dB at ff_hot, short of the
62 dB target. On the extracted OTA it is the ``ota_open_loop_gain`` row of the results tables,
still short of that target. The conductance at XA is mostly the output conductance of the pairs,
the bleed and the steering source, not the body-diode load. The input nodes hold about 4.4 pF on
the extracted OTA instead of 6.6 pF (``doc/layout.rst``). Cf is three units and Cin 390, so the
input junctions leak against three times the first cut's capacitance and beta is about 1/150. The
rows ``midband_gain`` and ``midband_gain_temperature`` give the gain on the extracted OTA over the
corners and at 0 C and 70 C.

Loop stability
--------------

Three loops are shown by the loop testbench at every corner: the main loop, the servo loop and the
common-mode loop. The common-mode loop's dominant pole is at CMT, its second pole at XA, and its
phase margin is printed as ``loop.cm_pm_deg`` with a project row of at least 50 degrees.

Servo
-----

The servo integrates OUT - VCM into VS through a resistor into the amplifier's virtual ground N and
a 100 pF MIM from N to VS. The resistor is two chains of three lvt NMOS (0.42/20 um each) from OUT
to N, in one p-well tied to OUT, so no chain junction is biased at DC. One chain is gated from G,
the other from H. G comes from three 84/4 um diodes with source and body on VCM, H from one such
diode with source and body on OUT, each fed from a fixed share of the 2.5 nA servo unit. A chain at
the replica's gate-source voltage conducts about J (W/L) / UT, so the resistance follows the bias
current and UT rather than a threshold. The two chains pull OUT back from either side at power-up.
The amplifier has a 20 nA tail, because the well junction of XMSB loads VS with about 1 nA at
ff_hot (design notes, Steering junction on VS).

Three effects spread the resistance beyond UT: the chain and the replica sit in different model
bins at ss_cold, the replica's gate-source voltage is near UT when hot, and the chain's junctions
conduct when hot. At ff_hot the lower edge is set by the input-pair junctions more than by the
servo, which is why Cf and Cin were tripled.
