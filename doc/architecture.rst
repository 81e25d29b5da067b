Architecture of the second cut
==============================

The first cut met every row at tt and did not work at ss_cold. Its output stage ran on the
difference of the pair currents, and its PMOS bias did not fit in 0.45 V at 0 C. This cut changes
the OTA and the bias to fix both, and recentres the input capacitor. The servo resistor follows a
replica current, and the analog ground is unchanged. The steering pair and the servo replicas were
later resized for the servo's range under mismatch, and the channel gained a fast-settle input.

Unless a note says otherwise, currents and voltages of the operating point below come from
``signoff sim signoff/channel.toml power headroom --corner tt --samples 0`` and ``signoff sim
signoff/channel.toml headroom --corner ss_cold,ff_hot --samples 0`` at commit 24dfcb0, with the OTA
extracted and the other blocks as schematics ("the operating point at 24dfcb0"). From 24dfcb0 to
c583c10 the OTA, bias and servo netlists and the OTA's layout changed only in comments, and the
channel gained the reset cell. The whole ``signoff run signoff/channel.toml`` at c583c10 gives the
currents of the tables below within 1 nA at tt and the same headroom figures within 0.3 mV. Design
values come from ``python3 -m mbf.size --tables build/tables`` and sizes from the netlists in
``circuit/``.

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
body on VBP as well, so the mirror ratios hold. XMB2 runs at 3.3 nA per square (``mbf.size``).

The input pairs cannot take body bias, because their bodies are the inputs and sit within 25 mV
of their rail (design notes, Input bodies sit at their rails). They run at low density instead.
By ``mbf.size`` the PMOS pair carries 270 nA on W/L = 560 and the NMOS pair 700 nA on W/L = 170.
The PMOS pair no longer carries more current than the NMOS pair. A PMOS bleed source (XMPA4,
XMPB4, 290/4 um) supplies the difference at XA and XB.

Output-stage current
--------------------

MNA4 and MNB4 no longer carry what is left of the pair currents. A common-mode loop holds the mean
of XA and XB at R, so by ``mbf.size`` MN5 and MN6 carry 333 nA (R is the gate of a copy of MN5 at
100 nA) and MNA4 carries the 20 nA of its replica XMB9.

- XMC1 and XMC2 (gates and bodies on XA and XB) feed the PMOS diode XMC3, which XMC4 mirrors into
  CMF. XMC5 and XMC6 (gates and bodies on R) sink the reference from CMF.
- XMC3 and XMC4 are sized for 5.5 nA per square, the densest that keeps XMC1 above 4 UT at
  ss_cold. The lvt PMOS is faster at fs than at ff, and at fs and 70 C a sparser diode falls under
  1 UT, so the mirror leaves its ratio and the loop settles with XA and XB far below R.
- CMF drives the gates of two NMOS trims (XMC7, XMC8) that sink from XA and XB.
- The bleed is sized so that each trim carries 47 nA at tt, 44 nA at ss_cold and 333 nA at ff_hot
  (the operating point at 24dfcb0). The trims can only sink, so the bleed must exceed the worst
  shortfall at every corner and sample.
- CMT carries 10 pF through XRCM, 70 um of res_xhigh_po_0p35, which is 0.52 MOhm in a scratch
  operating point of the kit's resistor at tt. The capacitor sets the dominant pole and the
  resistor a zero near 30 kHz, ahead of the XA pole. The trims' gates load CMT, and with 1 MOhm
  their pole fell inside the loop at fs and 70 C (design notes, Crossing at fs and 70 C,
  attempts 2 and 3).

MN5, MN6 and their replica XMB7 have their gates and bodies tied, which lowers the gate voltage of
MN5 at ss_cold to 0.30 V (the operating point at 24dfcb0, design notes, Steering by the load gate)
and keeps the PMOS pair's output above 4 UT.

MP7 and MP8 keep the body-driven mirror, with their bodies on Y. Their common gate VBY comes from a
replica of MP7 (XMYR, fed by XMYN) whose body sits on VCM. MP7 is five times XMYR, so Y settles
below VCM, at 0.18 V at tt in the operating point at 24dfcb0. At fs and 70 C XMYR is under 1 UT and
Y rises, and MP7 still had 4 UT there before the steering was resized (``output_mirror_headroom``
at the crossings of commit 2c75b78, ``doc/crossings.rst``). The rows ``output_stage_current_mn5``
and ``_mn6`` give MN5 and MN6 at every corner.

Offset steering
---------------

The tailed PMOS steering pair cannot fit between VDD and XA at ss_cold. It is replaced by two
PMOS sources with a common gate VSP, set by a replica (XMSR, fed by XMSN) whose body sits on VCM.
XMSA has its body on VCM, and XMSB has its body on VS, so the servo steers through its body. VS
rests at VCM, where the servo integrator starts at power-up. A body-driven stage left the servo
output 40 to 100 mV away from VCM, and the start-up row failed at tt because the integrator slews a
few tens of mV per second (design notes, Start-up with VS away from VCM).

.. list-table::
   :header-rows: 1

   * - device
     - W/L (um)
     - design current
     - at tt, 24dfcb0
   * - XMSR, replica diode
     - 256/4
     - 100 nA
     - 99 nA
   * - XMSN, replica sink, a copy of XMB1
     - 19/4
     - 100 nA
     - 99 nA
   * - XMSA, XMSB
     - 512/4 each
     - 200 nA each
     - 200 nA, 199 nA

The design currents are those of ``mbf.size``. The steering carries twice the current of the
first sizing at twice its length, so that an imbalance between XA and XB moves VS less (design
notes, Servo range under mismatch). The bleed was cut to 290 um at the same time, so that XA and XB
carry the same sum at tt.

Budgets
-------

Currents at tt in the operating point at 24dfcb0:

.. list-table::
   :header-rows: 1

   * - branch
     - current
   * - PMOS pairs, 4 devices
     - 266 nA (diodes), 273 nA (outputs)
   * - NMOS pairs, 4 devices
     - 689 nA (diodes), 685 nA (outputs)
   * - bleed, 2 devices
     - 2 x 283 nA
   * - steering, replica and pair
     - 99 + 200 + 199 nA
   * - trims, 2 devices
     - 2 x 47 nA
   * - MP7 replica
     - 36 nA
   * - servo tail
     - 19 nA
   * - MN5 and MN6
     - rows ``output_stage_current_mn5`` and ``_mn6``
   * - supply, whole channel
     - row ``supply_power``

XMYR is sized for 44 nA (``mbf.size``), but its sink XMYN carries 0.36 of the current of XMB1
against a width ratio of 0.44.

On the schematic with estimated loads (``signoff run signoff/channel.toml`` before the OTA was
drawn) the open-loop gain was 60.9 dB at tt, 57.8 dB at ss_cold and 58.4 dB at ff_hot, short of the
62 dB target. On the extracted OTA it is the ``ota_open_loop_gain`` row of the results tables,
still short of that target. The conductance at XA is mostly the output conductance of the pairs,
the bleed and the steering sources, not the body-diode load. The input nodes hold about 4.4 pF on
the extracted OTA instead of 6.6 pF (``doc/layout.rst``). Cf is three units and Cin 390, so the
input junctions leak against three times the first cut's capacitance and beta is about 1/150. The
rows ``midband_gain`` and ``midband_gain_temperature`` give the gain on the extracted OTA over the
corners and at 0 C and 70 C.

Headroom
--------

The headroom testbench judges every MOS of ``mbf_bias``, ``mbf_ota`` and ``mbf_servo`` at its
operating point, each by the rule of its role in ``mbf/post.py``. A current source or gain device
must keep a drain-source voltage of 4 UT and a diode a gate-source voltage of 4 UT (94 mV at 0 C,
103 mV at 27 C and 118 mV at 70 C). The row ``bias_headroom`` is the smallest margin of all, and
a device that fits no role, or more than one, fails the post.

.. list-table::
   :header-rows: 1

   * - cell
     - drain-source voltage
     - gate-source voltage
     - exempt
   * - ``mbf_ota``
     - pair outputs, PMOS-pair sinks, NMOS-pair sources, bleeds, body-diode loads, steering pair
       and replica sink, common-mode sense, reference, mirror output and trims, output NMOS and
       PMOS, output replica sink
     - pair diodes, steering replica, common-mode mirror diode, output replica
     - none
   * - ``mbf_bias``
     - VBP source (XMB3), VBP mirrors
     - reference diodes
     - none
   * - ``mbf_servo``
     - tail, pair, load output, replica feeds, feed sinks, replica returns
     - load diode, feed diodes
     - pseudo-resistor chains and their replica diodes, fast-settle switches, and the switches
       and limiters of ``mbf_hold``

The exempt devices are biased neither as a source nor as a diode. The chains run at a
drain-source voltage near zero, their replicas' gate voltage sets a resistance, and the
fast-settle devices carry current only while FS is high, which the headroom testbench ties low.

In the operating point at 24dfcb0 the smallest margin is that of the servo tail XMS0 at tt and
ss_cold. At ss_cold the servo pair XMS1 is under 4 UT as well. At ff_hot the output replica XMYR
has the smallest margin, and the steering replica, the PMOS-pair diodes, two servo feed diodes,
the servo pair, XMC3 and XMB2 are also under 4 UT. ``signoff/pending`` holds ``bias_headroom`` open
with these figures. The servo tail sits at VCM less the servo pair's VGS, and an lvt PMOS diode's VSG moves by
about 300 mV from ss_cold to ff_hot (design notes, Device regions and servo range). In the OTA the
tightest devices at ss_cold are the sinks under the PMOS diodes (XMSN, XMYN, XMNA3 and XMNB3), and
in the bias the VBP source XMB3.

The body-diode side of the output mirror, MP7, has its own row (``output_mirror_headroom``),
because its source-drain voltage is its body bias. The same testbench gives
``pmos_mirror_ratio``, the current of XMPA2 over XMPA1 (or of the B side), which is open at
ff_hot.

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
the other from H. G comes from three 336/4 um diodes with source and body on VCM, H from one such
diode with source and body on OUT. Each is fed from a fixed share of the 2.5 nA servo unit (1.25 nA
and 0.42 nA), so a square of either replica carries 5 pA (``mbf.size``). A chain at the replica's
gate-source voltage conducts about J (W/L) / UT, so the resistance follows the bias current and UT
rather than a threshold. From the output conductances of the chain devices, each chain is about
0.9 TOhm at tt in the operating point at 24dfcb0. The two chains pull OUT back from either side at
power-up.

The amplifier has a 20 nA tail, because the source junction of XMSB is forward-biased by VDD - VS
and loads VS at ff_hot. A scratch copy of the headroom testbench's ff_hot deck at 24dfcb0 gives
4.3 nA into VS with the schematic OTA and 0.31 nA with the merged extraction, whose source area and
perimeter for XMSB are about half the schematic's. The tail carries 23 nA there (the operating
point at 24dfcb0).

Three effects spread the resistance beyond UT: the chain and the replica sit in different model
bins at ss_cold, the replica's gate-source voltage is near UT when hot, and the chain's junctions
conduct when hot. At ff_hot the lower edge is set by the input-pair junctions more than by the
servo, which is why Cf and Cin were tripled.

Fast settle
-----------

The channel has a fast-settle input, FS, a logic level from VSS to VDD that is tied to VSS for
normal recording. ``mbf_settle`` contains a rail detector on OUT, whose thresholds follow VNB and
VPB, and a latch with a self-timed pulse that outlasts the electrode's tail. The pulse or FS is the
internal reset RS. During a reset the switch in each ``mbf_feedback`` returns its input node to its
reference (VNB or VPB), through an NMOS whose gate RH is boosted to about twice VDD. An output hold
with a divider of its own keeps OUT at VDD/2, so that Cf holds its steady-state charge, and
``mbf_hold``, called from ``mbf_servo``, holds the servo by pulling the gates of both resistor
chains low. The servo keeps its correction rather than returning VS to VCM, because that correction
still holds once the input nodes are back at their junction equilibrium. A low-time timer blocks a
new pulse for as long again after each one, so the servo runs at least half of the time. The
recovery testbench, its figures and the open recovery rows are in the
design notes (Recovery and fast settle) and ``signoff/pending``.
