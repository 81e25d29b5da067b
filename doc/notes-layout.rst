Layout notes
============

The OTA core is drawn by ``layout/mbf_ota.py`` from ``circuit/mbf_ota.spice``. ``make layout``
writes ``build/layout/mbf_ota.gds``, ``signoff/ota.toml`` checks it, and
``$PYTHON_EXE layout/picture.py --width 320`` renders ``doc/mbf_ota_layout.png``. The script reads each
device's W, L and nf and the ports of the subcircuit, so a resizing redraws without edits. It stops
with a message on a device it cannot place, a missing nf, an odd nf in a matched set, matched
devices of different size or source, more than two bodies in one set, a MIM side over 40 um, or a
resistor whose body is not VSS.

Floorplan
---------

Every matched set is a block of rows, the blocks are stacked from the top down, and the MIM units
and the loop resistor sit at the bottom. Each net has one vertical met3 trunk in a channel along the
left edge. A row holds one or two segments, and every segment sits in its own well inside a tap
ring on its body net:

- an NMOS on a body other than VSS gets an isolated p-well, which is the hole of an n-well ring over
  its own deep n-well, with an n-tap ring on VDD in that wall,
- a PMOS gets its own n-well, tapped by its n-tap ring,
- an NMOS on VSS sits in the substrate inside a p-tap ring.

Gates join in pairs under the diffusion, so two fingers of one device share a drain and
neighbouring pairs share the source. Gate contacts drop on met1 to met2 buses below the row.
Source, drain and tap contacts rise on met1 to met2 buses above it, drains nearest and the body
farthest, with the source and supply tracks between them. Where a set has two bodies, a source
track runs between the two body buses. Every bus runs left to its trunk.

Each matched set is placed point-symmetric about its block centre, so every device of a set has
its centroid there. A set on two bodies is a cross-coupled grid of two columns with the two bodies
on alternate diagonals. A device whose share of fingers in one segment is odd puts its single finger
at a row end. Every row ends in a dummy gate on each side.

=========================  ==========================  =====================  ========
Block                      Devices                     Wells                  Segments
=========================  ==========================  =====================  ========
output PMOS                XMP7, XMP8                  n-well Y               1 x 2
output mirror replica      XMYR                        n-well VCM             1
NMOS-pair sources          XMPA3, XMPB3                n-well VBP             2 x 2
bleeds                     XMPA4, XMPB4                n-well VBP             3 x 2
steering replica           XMSR                        n-well VCM             1
steering pair              XMSA, XMSB                  n-wells VCM, VS        2 x 2
loop PMOS mirror           XMC3, XMC4                  n-well P               1
PMOS inputs                XMPA1, XMPA2, XMPB1, XMPB2  n-wells INPP, INNP     2 x 2
NMOS inputs                XMNA1, XMNA2, XMNB1, XMNB2  p-wells INPN, INNN     4 x 2
body-diode loads           XMNA4, XMNB4                p-wells XA, XB         2 x 2
loop sense pair            XMC1, XMC2                  p-wells XA, XB         2 x 2
loop reference pair        XMC5, XMC6                  p-well R               1
output NMOS                XMN5, XMN6                  p-wells XA, XB         2 x 2
PMOS-pair sources          XMNA3, XMNB3                substrate              1
loop trims                 XMC7, XMC8                  substrate              1 x 2
steering sink              XMSN                        substrate              1
output mirror sink         XMYN                        substrate              1
loop capacitor             XCCM1 to XCCM4              (none)                 4
output capacitor           XCC                         (none)                 1
loop resistor              XRCM                        substrate              1
=========================  ==========================  =====================  ========

XRCM is the kit's res_xhigh_po_0p35 drawn straight, 175 um of poly between two 2 um contact slots,
with the urpm, npc, psdm and poly resistor marker layers as Magic's own cell has them. Its far end
returns on a met2 track below the body.

XMSR shares its n-well net with XMSA but not the pair's common centroid. Its fingers are 8 um
(W=48, nf=6) against 9.6 um for XMSA and XMSB, so it stands in its own row just above the pair.

The cell is 213.2 um by 737.3 um (``mbf_ota.area_um2`` = 157169 from ``signoff run
signoff/ota.toml -j 3``).

Finger counts
-------------

The finger width is W/nf of the netlist, from 1 to 10 um on a 0.01 um step, with an even nf in
every matched set and one W, L and nf for all devices of a set.

===========================  ==  ========  ====
Devices                      nf  Finger    L
===========================  ==  ========  ====
XMPA1, XMPA2, XMPB1, XMPB2   56  10 um     1 um
XMNA1, XMNA2, XMNB1, XMNB2   34  10 um     2 um
XMPA3, XMPB3                 42  10 um     2 um
XMPA4, XMPB4                 48  9 um      4 um
XMNA3, XMNB3                 6   8.55 um   4 um
XMNA4, XMNB4                 2   2 um      2 um
XMSR                         6   8 um      2 um
XMSA, XMSB                   10  9.6 um    2 um
XMSN                         2   4.75 um   4 um
XMC1, XMC2, XMC5, XMC6       2   1 um      8 um
XMC3, XMC4                   2   10 um     2 um
XMC7, XMC8                   12  10 um     4 um
XMN5, XMN6                   6   10 um     4 um
XMYR                         4   10 um     2 um
XMYN                         2   4.2 um    4 um
XMP7, XMP8                   30  10 um     2 um
===========================  ==  ========  ====

Source and drain strips are 0.29 um wide, the licon and 0.06 um to each gate, which is the least
that the contact rules allow. Shared strips then give each input device about half the junction
area of ``mbf.tables.junctions``: Magic reports AS + AD of 101.5 to 107.3 um2 for an NMOS input
device (197.2 um2 in the schematic) and 165.3 um2 for a PMOS input device (324.8 um2).

Merged fingers
--------------

Magic writes every finger as its own device. With that netlist ngspice finds no operating point for
the aol bench at tt or ss_cold, even with the benches' ``rshunt`` of 1e16, so the sign-off simulates
a merged copy. ``make extracted`` runs ``signoff extract``, and ``python3 -m mbf.fingers`` joins
the fingers that share model, gate, body, L and the pair of source and drain into one device with
W, AS, AD, PS and PD summed and nf counted. Every capacitor and every other line of Magic's
netlist is kept. Given the schematic, each device takes the schematic's name, drain and source,
and place in the netlist, and parallel schematic devices (XMC5, XMC6) share their fingers instead
of merging. The posts find devices by their drain, gate and source nets, and the operating point
turned out to depend on node order (see the failures below). ``signoff/ota.toml`` and
``signoff/channel.toml`` name the result as ``extracted``, which signoff checks against the
schematic and against Magic's capacitance.

Sign-off
--------

``signoff run signoff/ota.toml -j 3 --out build/run-layout2`` passes DRC (KLayout and Magic), LVS
(40 devices and 15 ports) and extraction (9003 fF of wiring). The OTA row, on the merged
extracted OTA:

=======  ===================  =======================================
Corner   aol.gain_db          schematic (``signoff sim ... aol``)
=======  ===================  =======================================
tt       60.80 dB             60.92 dB
ss_cold  57.75 dB             57.82 dB
ff_hot   59.25 dB             58.35 dB
=======  ===================  =======================================

Magic's netlist finger by finger gives 59.23 dB at ff_hot and no value at tt and ss_cold. The
schematic column is the netlist without its wire and well estimates.

``signoff run signoff/channel.toml -j 3 --out build/run-channel-ext`` takes 87 s and simulates
every channel row with the merged extracted OTA. It fails at ss_cold only, where ngspice finds no
operating point in the gain, cmrr, ac and neural benches (see the failures below):

=================================  ========  ========  ========  ============  ===========
Row                                tt        ss_cold   ff_hot    tt 0 C        tt 70 C
=================================  ========  ========  ========  ============  ===========
midband_gain (dB)                  40.41     38.23     40.34     40.39         40.30
upper_band_edge (kHz)              40.1      205.4     34.0
lower_band_edge (Hz)               0.129     0.679     1.328     0.096         0.704
cmrr (dB)                          102.2     no value  78.2
input_noise (uVrms)                20.11
phase_margin (deg)                 78.7      87.2      84.9
supply_power (uW)                  2.32
ota_open_loop_gain (dB)            60.80     57.75     59.25
servo_phase_margin (deg)           65.1      86.4      67.8
function (%)                       0.199     21.9      7.63
startup (dB)                       40.34     39.92     40.35
output_offset (mV)                 0.09      135.7     5.14
servo_headroom (mV)                0.27      0.54      0.92
common_mode_phase_margin (deg)     105.4     111.0     68.1
output_stage_current_mn5 (nA)      317.5     324.4     269.7
output_stage_current_mn6 (nA)      315.6     320.3     275.6
bias_headroom (mV)                 110.5     7.9       96.7
output_mirror_headroom (mV)        165.5     170.4     82.5
input_capacitance_share (%)        52.8      52.0      49.8
lower_band_edge_hot_stretch (Hz)   0.704     0.537     1.328
=================================  ========  ========  ========  ============  ===========

The stretch row is at 70 C for each process. Over the 30 mismatch samples at tt, cmrr runs from
66.6 to 95.5 dB, servo_headroom from 0.04 to 44.5 mV, and the MN5 and MN6 currents from 262.4 to
399.3 nA and 266.5 to 396.4 nA.

The cin bench gives a largest input node of 4.38 pF at tt, 4.32 pF at ss_cold and 4.13 pF at
ff_hot on the extracted OTA, against 4.3 pF estimated for the schematic. The extraction keeps the
well capacitance as plain capacitors on area, with no junction leakage: INPN 340 fF and INNN
326 fF to VDD (deep n-well), INPP 263 fF and INNP 266 fF to VSS (n-well), XA 225 fF and XB
251 fF to VDD, Y 260 fF and VBP 1141 fF to VSS. OUT couples 0.35 fF to INNN, 0.30 fF to INPN,
0.18 fF to INNP and 0.15 fF to INPP. The two NMOS input nodes couple 0.40 fF to each other and the
two PMOS input nodes 1.02 fF.

Failures met
------------

Finger width moved the open-loop gain
    Our first nf choice put the PMOS inputs at 4.75 um fingers and the output devices at 3 to 4 um.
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
    ``rshunt`` of 1e16 did not help, and we have not found which node stops the stepping. The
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
    figures do not move. The benches are not changed here, so these rows stay open at ss_cold.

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
