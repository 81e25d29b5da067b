Design review
=============

The architecture was reviewed twice before transistor work started, each time by reviewers who had
only the specification and the plan. They worked concrete cases by hand from the SKY130 model cards
and reported faults with a failing case. The first review (R1 to R9) was folded into the plan. The
second review (S1 to S3) reached the design after the first transistor cut, and its cases were rerun
on the schematic. Figures in the first table are from the schematic, in the whole run of
``signoff run signoff/channel.toml`` of that cut.

The first transistor cut was then reviewed by reading its netlists and by short runs (T1 to T6).
Its fixes changed the architecture (a common-mode loop in the OTA, a PMOS bias with its body on
VBP, a servo resistor that follows a replica current), and the changed plan went to one more
reviewer who had only the specification and that plan. That reviewer worked cases by hand and in
small ngspice decks of its own, with ideal stand-ins for the analog ground and the feedback
network (C1 to C6). The second table gives both, with figures from the whole run
``signoff run signoff/channel.toml`` of the second cut, in which the OTA is extracted from its
layout and the other blocks are schematics.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - NMOS and PMOS bodies on one input node at VDD/2 forward-bias every input source junction by
       0.25 V. The junction conductance (about 1 nS at tt, 100 nS at ff_hot) swamps the
       pseudo-resistor, so a few mV of offset rails OUT and the lower edge moves to tens of Hz.
     - high
     - Separate feedback networks for the NMOS bodies (tap VNB) and the PMOS bodies (tap VPB). The
       junctions then settle each body node about 23 mV forward of its source, and an output servo
       holds OUT at VCM.
     - ``gain.out_dc_v``, ``cmrr`` over 30 samples, ``ac.flow_hz`` at every corner
   * - R2
     - Junction shot noise referred through Cin is 8 to 31 uVrms with rail-referred inputs, and
       BSIM4 in ngspice has no junction noise source, so ``.noise`` cannot show it.
     - high
     - R1 keeps the junctions near zero bias. The noise post script adds 2qI for each input node
       from the operating point and prints it apart (``vin_shot_uvrms``).
     - ``noise.vin_uvrms``, ``test_shot_noise_by_hand`` in ``tests/test_measure.py``
   * - R3
     - A pfet_01v8 pseudo-resistor moves 30 to 250 times between ss_cold and ff_hot, so it cannot set
       the lower edge.
     - high
     - The lower edge is set by the servo loop. Its integrator resistor is still a pseudo-resistor,
       so the spread remains (see S1).
     - ``ac.flow_hz`` at every corner, ``startup``
   * - R4
     - With MNA4's gate on VBN, V(XA) holds no threshold and the output-stage current follows
       exp(-Vth/nUT) over corners.
     - high
     - VB4 comes from an open-loop replica in ``mbf_bias`` (diode copy of MN5 at node R, diode copy of
       MNA4 with its body on R).
     - ``output_stage_current_mn5`` and ``_mn6`` at every corner, ``ac.fhigh_hz`` at ss_cold,
       ``loop.pm_deg`` at ff_hot
   * - R5
     - A single-device Cf against a 75 um Cin moves Cin/Cf by 0.21 dB at the MIM edge corners.
     - medium
     - Cin and Cf are built from one 5.5 um unit cell, Cin as 115 units.
     - ``gain.midband_db`` at ss_cold and ff_hot
   * - R6
     - Junction mismatch converts common mode to differential, and the kit models no junction
       mismatch.
     - medium
     - R1 keeps the junction conductance far below 2 pi 50 Hz Ctot at tt. The crossing run with one
       side's junction areas scaled by 2% gives 83.9 dB of CMRR at tt.
     - ``make crossings`` (doc/crossings.rst)
   * - R7
     - Pseudo-resistor mismatch enters against omega Ctot and not omega Cf.
     - medium
     - Reasoning corrected, no design change.
     - ``cmrr_mismatch``
   * - R8
     - ngspice puts its default 1 pS gmin across every junction, many times the pseudo-resistor
       conductance.
     - medium
     - Every bench runs with ``gmin=1e-15`` from ``signoff/channel.toml``.
     - ``ac.flow_hz``
   * - R9
     - The supply budget and the electrode noise were added up wrongly.
     - low
     - Budget table corrected.
     - ``power.supply_uw``, ``noise.vin_uvrms``
   * - S1
     - A gm-C servo integrator would need a transconductance of about 5 pS with 20 pF, below device
       leakage, and would slew too slowly for the start-up bench.
     - high
     - The integrator is an amplifier with a lvt pseudo-resistor (about 0.5 TOhm at 27 C) and a 20 pF
       MIM capacitor, and a 40 pF load at VS limits the amplifier's noise. A gm-C stage with a 12 pA
       tail was tried and latched at ff_hot, which confirms the case. The start-up bench meets
       40.1 dB at tt without a shunt. The pseudo-resistor's spread is still open (lower edge 0.27 Hz
       at tt, 56 Hz at ff_hot), and no start-up shunt is built.
     - ``ac.flow_hz``, ``loop.servo_pm_deg``, ``startup.gain_db``, ``lower_band_edge_temperature``,
       ``lower_band_edge_hot_stretch``
   * - S2
     - The steering pair covers far less than 50 mV of body offset, and the mismatch run judged only
       CMRR, so a railed sample could pass.
     - high
     - The cmrr post script refuses a sample whose OUT is within 50 mV of a rail or whose
       differential gain is outside 39 to 41 dB. The servo's headroom is a project row (VS within
       60 mV of VCM). The steering pair still covers only about 7 mV of body offset. In the whole
       run of the first cut VS moved at most 34 mV over the 30 samples at tt. The row
       ``servo_headroom_mismatch`` now holds that figure, and U3 takes it up.
     - ``cmrr_mismatch``, ``servo_headroom``, ``servo_headroom_mismatch``,
       ``test_cmrr_of_a_broken_channel_is_refused`` in ``tests/test_post.py``
   * - S3
     - The input bodies are wells, and the MOS models omit the well junctions. A 3000 um2 well adds
       about 2 pF and costs 0.5 dB of loop gain.
     - medium
     - Every driven body node carries its well capacitance, estimated from its area and edge. The
       ``cin`` bench then measured 6.6 pF on the largest input node, 90% of Cin against a budget of
       10%. The depletion capacitance under the body-driven gates dominates, not the well. The gain
       is centred with the measured loading and the noise row is met at tt, so the budget is printed
       as a stretch row. Well leakage is not simulated because the kit's pw2dn diode gave a false
       operating point in ngspice 45.
     - ``cin.cin_share_pct`` (``input_capacitance_share``), ``gain.midband_db``, ``aol.gain_db``

Second cut
----------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - MNA4 carried the difference 713 + 61 - 742 nA of the pair currents. At ff_hot that was 45 nA
       against the replica's 31 nA, XA sat 55 mV above R, MN5 carried 1.25 uA and the open-loop
       gain fell to 55.06 dB.
     - high
     - A common-mode loop (XMC1 to XMC8) holds the mean of XA and XB at R by trim sinks, fed by a
       PMOS bleed. The rows ``output_stage_current_mn5`` and ``common_mode_phase_margin`` hold the
       MN5 current and the loop's margin at every corner (results table of the datasheet).
     - ``common_mode_phase_margin``, ``output_stage_current_mn5`` and ``_mn6``, ``ota_open_loop_gain``
   * - T2
     - CMRR under mismatch came from the VBP mirror starving the output stage through T1. Ten of 30
       samples were under 40 dB, the lowest 30.5 dB.
     - high
     - Fixed by T1. The rows ``cmrr_mismatch`` and ``output_stage_current_mn5_mismatch`` hold the
       lowest CMRR and the output-stage currents over the 30 samples (results table of the
       datasheet).
     - ``cmrr_mismatch``, ``cmrr_mismatch_stretch``, ``output_stage_current_mn5_mismatch`` and
       ``_mn6_mismatch``
   * - T3
     - The input nodes held 6.6 pF, so beta was about 1/220 and the gain row needed 58.8 dB of
       open-loop gain at every corner. At tt with 0 C or 70 C the gain was already 39.6 dB.
     - high
     - Cf is three units and Cin 390 units (25 pF), against about 4.4 pF on each input node of the
       extracted OTA (``cin`` bench in ``doc/layout.rst``). The 62 dB target is missed, and the rows
       named here hold the open-loop and midband gains at every corner and temperature.
     - ``midband_gain``, ``midband_gain_temperature``, ``ota_open_loop_gain``
   * - T4
     - The lvt PMOS threshold is about 0.59 V at ss and 0 C, so the PMOS bias did not fit in
       0.45 V and the channel was dead at ss_cold.
     - high
     - The VBP diode and every PMOS source on VBP have their bodies on VBP, and the input pairs run
       at low density. ``bias_headroom`` holds the smallest drain-source voltage of the current
       sources above 4 UT at every corner, and every crossing keeps its headroom
       (``doc/crossings.rst``).
     - ``bias_headroom``, ``output_mirror_headroom``, every row at ss_cold
   * - T5
     - The servo pseudo-resistor fell 17 times from 27 C to 70 C, so the lower edge was 7.5 Hz at
       tt and 70 C and 56 Hz at ff_hot.
     - high
     - The servo resistor is two chains of lvt NMOS whose gates follow replicas at a fixed current
       density from the VBS branch, so the conductance goes as current over UT. Cf and Cin were
       tripled and the input diffusions are drawn at their minimum, and the rows named here hold
       the lower edge at every corner and at 70 C, the 1 Hz stretch row included.
     - ``lower_band_edge``, ``lower_band_edge_temperature``, ``servo_phase_margin``, ``startup``,
       ``lower_band_edge_hot_stretch``
   * - T6
     - A pending reason named only one of the corners where its row failed.
     - low
     - Every reason in ``signoff/pending`` gives the figure at each corner where its row fails.
     - ``signoff/pending``
   * - C1
     - The servo bias XMB4, a 1.5 um PMOS mirrored from the 10 um fingers of XMB2, passed 5.9 nA at
       tt instead of 2.5 nA (narrow-width effect), and 4.8 and 6.9 nA at ss_cold and ff_hot. The
       servo had been tuned against an ideal 2.5 nA source.
     - high
     - XMB4 is one 10 um finger of XMB2 at 16.7 nA into XMB5, which is 6.67 times the servo's
       4 um unit. On the second cut's schematic the power bench's device table gave 16.5, 14.4 and
       19.4 nA in XMB5 at tt, ss_cold and ff_hot (design notes, Servo bias from a narrow mirror).
     - ``lower_band_edge``, ``power`` device table
   * - C2
     - The loop gain is only 3 to 6, so the closed-loop gain follows the open-loop gain. In the
       reviewer's decks the gain reached 40.99 to 41.01 dB at ff, 0 C and 0.55 V over its mismatch
       seeds, and 39.5 dB at ff, 70 C and 0.45 V.
     - medium
     - Cf and Cin were tripled for the lower edge, which raises beta to about 1/150 and the loop
       gain with it. ``midband_gain`` holds the gain at every corner on the extracted OTA, and the
       crossing run gives 39.74 to 40.38 dB (``doc/crossings.rst``). ff, 0 C and 0.55 V was not
       run.
     - ``midband_gain``, ``make crossings`` (gain at each crossing)
   * - C3
     - At power-up VS starts at 0 V, not at VCM, so at ss_cold OUT sits at VSS for about 5 ms and
       is still 31 mV off at 0.5 s in the reviewer's deck.
     - medium
     - The start-up row reads the gain from 0.4 to 0.5 s, with the 20 nA servo amplifier, at every
       corner.
     - ``startup``
   * - C4
     - The well junction of XMSB loads VS with 1.25 nA at ff_hot, and the reviewer's channel deck
       gave +20.7 mV of output offset there.
     - low
     - Confirmed on the integrated design, where the whole run of the second cut's schematic gave
       47.3 mV at ff_hot. The servo amplifier now has a 20 nA tail, and ``output_offset`` holds the
       offset at every corner.
     - ``output_offset``
   * - C5
     - MP7 kept only 2.5 UT of source-drain voltage at ff_hot with its gate on VBP.
     - low
     - Already fixed when the review ran: MP7 and MP8 take their gate from a replica with its body
       on VCM. On the second cut's schematic MP7 kept 81 mV above 4 UT at ff_hot (design notes,
       Output mirror), and ``output_mirror_headroom`` now holds that figure at every corner.
     - ``output_mirror_headroom``
   * - C6
     - The plan's text disagreed with itself: XMB2 runs at 3.3 nA per square, not 1.7, and the
       G and H replicas of the servo do not run at one density.
     - low
     - The comment on XMB2 in ``mbf_bias`` is corrected, and ``doc/architecture.rst`` no longer
       gives one density for the G and H replicas.
     - none


Signed-off channel
------------------

The channel that passed both sign-off configurations, with the OTA drawn and extracted and the
other blocks schematic, was reviewed against one whole run's report, by operating points of every
device at the three corners, by the mismatch samples at every corner and by transients of a 20 mV
electrode step (U1 to U6). No figure of this table is given before a run makes it, so each finding
names the row or test that holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - U1
     - After an electrode step OUT sits on a rail for seconds at tt and minutes at ss_cold. The
       servo winds VS to its rail, and the input nodes return only through their pseudo-resistors,
       so one artefact blinds the channel far longer than the model's recovery.
     - high
     - A fast-settle input (FS) returns the input nodes to their references and holds the servo's
       state while it is asserted, through switches whose leakage with FS low moves neither the lower
       edge nor the noise. A rail detector starts the same reset, self-timed to outlast the
       electrode's tail, when OUT reaches a rail. The natural recovery without FS has its own row.
     - ``recovery_natural`` and ``recovery_fast_settle`` of the recovery bench, at every corner
   * - U2
     - Diode-connected devices and the servo's tail leave their region at the corners, so the
       PMOS-pair mirror and the replica mirrors run far from their drawn ratios, and the headroom
       figure does not look at them.
     - high
     - Every MOS that is not an input device is in the headroom figure at every corner: current
       sources by their drain-source voltage, diodes by their gate-source voltage, each against
       4 UT, with the worst device named.
     - ``bias_headroom``, ``output_mirror_headroom`` and ``pmos_mirror_ratio``, at every corner
   * - U3
     - Mismatch uses most of the servo's range, so the 60 mV row passes on 30 samples while a
       share of channels in a large array would fail it.
     - high
     - Less offset at the steering node, so that the samples use at most half of the range.
     - ``servo_headroom_half_mismatch`` over the 30 samples
   * - U4
     - The README and the datasheet called every channel row "extracted", although the gain, the
       lower edge and the bias come from schematics, and two 'tool:' rows of the pending list
       blamed signoff for the project's own choices.
     - high
     - Both 'tool:' rows are dropped. The results tables are typed out from the run's report by
       ``make docs``, with the netlist derived from the report ("OTA extracted, other blocks
       schematic" until every block is drawn). The noresistor diode cards are the project's choice,
       with its reason in the design notes.
     - ``make docs`` (``mbf/docs.py``), ``tests/test_docs.py``
   * - U5
     - Stale figures in the fault note and this table, the junction constant 2nUT of the noise
       estimate taken at one temperature, no record of the crossing run, plot footnotes naming a
       folder that every run empties, a claim of clean DRC under the layout fault, and documents written in
       the first person.
     - medium
     - The fault figures come from the named run, and the earlier findings name their run or their
       row. 2nUT follows the bench temperature. ``doc/crossings.rst`` names its command and commit,
       the plots name the run's configuration, verdict and commit, and the layout fault's entry
       says that it runs LVS alone. The documents speak of the project in the third person.
     - ``test_noise_junctions_follow_the_temperature`` in ``tests/test_post.py``,
       ``tests/test_plots.py``, ``doc/faults.rst``, ``doc/crossings.rst``, this table
   * - U6
     - The channel's noise and power efficiency and its area lag the field. The drawn OTA is
       several times its own rule estimate, and the input wells force a large Cin.
     - medium
     - The next step, which draws the whole channel: one well per body net, filled rows, MIM over
       devices where the kit allows, and less well on the input nodes with Cin recentred.
     - the drawn area of every block and of the channel, once the next step has drawn them


Recovery plan
-------------

The plan that answers U1 to U3 (fast-settle switches on the four input nodes, a servo hold, a rail
detector with a self-timed reset, an output hold, and the headroom and mirror-ratio rows) went to
one more reviewer who had only the specification and that changed plan (V1 to V10). The reviewer
worked the cases by hand and in small ngspice decks with ideal parts. Each row names the run, row
or test that now holds it; the figures of those runs are in the design notes (Recovery and fast
settle, Device regions and servo range), not retyped here.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - The 10 ms fast-settle row cannot be met by a 1 ms reset: the electrode's charge-transfer
       tail, Rct(Cdl + 2 Cin) = 27.5 ms, still moves the pad when FS falls, and the closed-loop
       gain carries the rest of it to the rail.
     - high
     - None within the row: a lower edge raised to hundreds of hertz after the pulse was not
       built. The detector's self-timed pulse outlasts the tail, and the row stays open with its
       figure at each corner.
     - ``recovery_fast_settle`` in ``signoff/pending``; design notes, Electrode tail
   * - V2
     - Resetting only the input nodes leaves Cf holding the charge of the railed OUT, so OUT stays
       on the rail when the reset ends.
     - high
     - The reset cell holds OUT at VDD/2 for the whole reset, through a switch on the boosted gate
       RH to a divider of its own that draws current only during the reset.
     - ``recovery_natural`` at every corner
   * - V3
     - A detector that fires while OUT is past a threshold can hold the channel in reset for
       ever if the offset alone drives OUT there, and the servo then never runs.
     - high
     - A low-time timer of the same build as the pulse timer blocks a new pulse for as long again
       after each one, so the servo runs at least half of the time.
     - ``benches/settle.spice`` (pulse and low time), ``recovery_natural``
   * - V4
     - Without FS the recovery is set by the servo, which winds VS to its rail while OUT sits on
       the other one, so the 1 s row fails at ss_cold.
     - high
     - The detector starts the same reset as FS, and the servo holds its state during it.
     - ``recovery_natural`` at every corner
   * - V5
     - The recovery rows run at the corners only; mismatch moves the detector thresholds and the
       pulse length.
     - medium
     - The thresholds and the pulse over 30 samples are taken from the detector testbench and
       recorded in the design notes. The recovery rows stay corner rows, to keep their runs short.
     - design notes, Detector testbench and Recovery under mismatch
   * - V6
     - A PMOS switch on the VPB side needs a gate below VSS to turn off, and its off leakage at
       ff_hot moves the lower band edge.
     - high
     - One NMOS switch per node, with its gate RH boosted to about twice VDD during the reset and
       held at VSS otherwise, so that VNB or VPB gives reverse gate drive on both sides.
     - ``lower_band_edge``, ``noise`` and ``cmrr`` at every corner with the switches in place
   * - V7
     - A replica cannot set the body of the PMOS-pair diode XMPA1, because its body is an input
       node, so the PMOS mirror ratio is not held at ff_hot.
     - high
     - None in this cut: the row stays open with its figure.
     - ``pmos_mirror_ratio`` in ``signoff/pending``
   * - V8
     - The servo range under mismatch is judged at tt only.
     - medium
     - The 30 samples run at tt, as the locked mismatch rows do; the corners shift VS by their
       own operating point, which the corner rows hold.
     - ``servo_headroom_half_mismatch`` and ``servo_headroom``
   * - V9
     - New body replicas for the diodes would add loops whose stability no bench looks at.
     - medium
     - No new body-replica loop was built.
     - none
   * - V10
     - A recovery run must outlast the self-timed pulse and show OUT staying back, or a late pulse
       passes unseen.
     - medium
     - The natural run spans 0.6 s and the fast-settle run 0.45 s, at least 0.3 s and 0.18 s past
       the pulse, and ``mbf.post recovery`` takes the end of the last tone period that is not
       back.
     - ``recovery_natural``, ``recovery_fast_settle``


Output hold
-----------

The first output hold joined OUT to VCM and oscillated with it (design notes, Output hold on VCM).
Its replacement, a divider of its own on only during the reset, went to one more reviewer who had
only the specification and the changed plan (W1 to W8). The reviewer worked the cases by hand and
in small ngspice decks of the switch and divider devices and of an ideal transconductor in place
of the OTA. The real OTA, servo, detector and boost were not simulated in that review.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - The OTA drives its imbalance current into the hold during the reset. When the hold opens,
       the loop takes that imbalance up and OUT steps by about the current over the OTA's
       transconductance and the feedback factor, and mismatch adds to it.
     - high
     - None built. The corner rows are met, with OUT within 20 mV of VCM one tone period after the
       pulse. Over the 30 samples at tt four samples settle beyond 20 mV after the reset. A servo
       that corrects the OTA from the hold current during the reset would take the step up.
     - ``recovery_natural`` at every corner; ``recovery_mismatch`` in ``signoff/pending``; design
       notes, Recovery under mismatch
   * - W2
     - A release step beyond the detector's threshold would fire the detector again after each
       low time.
     - medium
     - None needed. The thresholds lie 177 to 205 mV from VCM over the corners, far beyond the
       largest release step of the mismatch run, and no second pulse appears in any record.
     - ``recovery_natural`` and ``recovery_fast_settle`` records, which run at least 0.18 s past the
       pulse
   * - W3
     - Leakage of the off switch into OUT at ff_hot moves the output offset and the lower edge.
     - low
     - None needed. About 11 pA at worst with OUT at VSS, 4 fA at mid-supply.
     - ``lower_band_edge`` and ``gain`` at ff_hot
   * - W4
     - Charge injection of the output switch when RH falls steps OUT.
     - low
     - None needed. 0.4 to 1.3 mV at OUT, 2 % of the servo's bound.
     - ``recovery_natural`` at every corner
   * - W5
     - The hold's divider and the analog ground's divider do not match, so Cf keeps their
       difference as a step at OUT.
     - low
     - None in this cut. Both dividers from one interleaved resistor unit are left to the layout
       of the whole channel. The detector testbench holds OUT 4.5 to 10.7 mV below VCM over the
       30 samples with its 25 nA source.
     - ``benches/settle.spice`` (out_held_mv); design notes, Detector testbench
   * - W6
     - The divider draws 0.5 uA during a reset, so a power testbench that starts inside a reset
       reads about 0.25 uW more.
     - low
     - None needed. The power testbench starts from an operating point with the latch clear. The
       reset cell draws at most 47.6 nW in it over the corners and the 30 samples, as the supply
       split prints.
     - ``supply_power`` and the supply split of the power testbench
   * - W7
     - VH at VDD while the hold is off could forward-bias a junction or stress a gate.
     - none
     - None needed. Every junction on OUT and VH stays reversed, and RH reaches about 1.1 V on a
       1.8 V oxide.
     - none
   * - W8
     - The fine-step check of the hold ran at tt only, with a 0.5 us step against the hold's
       0.3 us time constant.
     - low
     - Rerun at ss_cold and ff_hot with a 0.2 us step through the first 25 ms of the fast-settle
       reset. VCM stayed within 1.4 mV of its rest and showed no swing, and RS held throughout.
     - design notes, Output hold on VCM
