# morebodyfrontend

morebodyfrontend is a capacitively coupled neural recording channel for an implantable sensing chip,
built on a single 0.5 V supply in SKY130. It amplifies the difference of two electrodes by 40 dB
from below 5 Hz to above 10 kHz on under 5 uW. The core is a dual-path body-driven OTA: the bodies of
both its NMOS and its PMOS input pairs take the input, a body-driven PMOS mirror converts to a single
output, and a gate-driven class-AB stage drives the output without a Miller capacitor. A slow servo
holds the output on the analog ground and sets the lower band edge.

```
            +-[fb]- INNN -+
 ELEC  -----+             |    +-----------+
            +-[fb]- INNP -+----+           +--+-- OUT -- 1 pF
            +-[fb]- INPN -+    |  mbf_ota  |  |
 ELREF -----+             |    |           |<-+-- VS <-[mbf_servo]<- OUT, VCM
            +-[fb]- INPP -+    +-----+-----+  |
                                     | VBN VBP VB4 R
 VDD -[mbf_vcm]- VNB VCM VPB    IREF-[mbf_bias]
```

Each electrode drives two feedback networks (`mbf_feedback`), one into the NMOS bodies referred to
VNB and one into the PMOS bodies referred to VPB. The inverting networks return OUT through Cf, the
non-inverting ones return VCM. In band, OUT - VCM = -(Cin/Cf)(V(ELEC) - V(ELREF)) with Cf of three
unit MIMs and Cin of 390, a ratio of 130. A common-mode loop in the OTA holds its first-stage nodes
at a replica level from `mbf_bias`, so the class-AB output stage carries a defined current at every
corner. `doc/architecture.rst` describes the OTA, the bias and the servo, and `doc/layout.rst` the
drawn OTA.

## Pins

| pin | direction | function |
| --- | --- | --- |
| VDD, VSS | supply | 0.45 to 0.55 V |
| ELEC, ELREF | input | recording and reference electrodes, AC coupled |
| IREF | input | 100 nA reference current into the chip |
| OUT | output | amplified signal around VCM, 1 pF load |
| VCM | output | analog ground at VDD/2 |

## Results

Every figure below comes from one whole run of `signoff run signoff/channel.toml`, in which the OTA
is its layout, extracted by Magic with its parallel fingers merged (`make extracted`), and the bias,
analog ground, feedback networks and servo are their schematics with estimated wire and well loads.
The run's own table calls every row "on the schematic", although its netlist holds the extracted
OTA. The corners are tt (0.5 V, 27 C), ss_cold (0.45 V, 0 C, high R and C) and ff_hot (0.55 V,
70 C, low R and C). The mismatch column gives the worst of 30 fixed-seed samples at tt.

| row | limit | tt | ss_cold | ff_hot | 30 samples |
| --- | --- | --- | --- | --- | --- |
| midband gain, 1 kHz, 1 mVpp | 39 to 41 dB | 40.33 dB | 39.85 dB | 40.38 dB | |
| upper band edge | at least 10 kHz | 47.8 kHz | 38.3 kHz | 42.8 kHz | |
| lower band edge | at most 5 Hz | 0.074 Hz | 0.031 Hz | 0.79 Hz | |
| CMRR at 50 Hz | at least 40 dB | 101.4 dB | 96.5 dB | 82.4 dB | 64.7 dB |
| input noise, 10 Hz to 10 kHz | at most 25 uVrms | 16.0 uVrms | | | |
| phase margin, main loop | at least 50 deg | 69.9 deg | 79.5 deg | 75.3 deg | |
| phase margin, servo loop | at least 50 deg | 68.5 deg | 88.0 deg | 69.5 deg | |
| supply power | at most 5 uW | 2.32 uW | | | |
| OTA open-loop gain | at least 56 dB | 60.7 dB | 57.6 dB | 60.1 dB | |
| synthetic neural record, residual | at most 5 % at tt, 10 % | 1.28 % | 1.59 % | 2.15 % | |
| gain 0.4 s after power-up | 39 to 41 dB | 40.29 dB | 39.90 dB | 40.40 dB | |
| model's upper band edge against the transistors | at most 10 % | not built | | | |

The noise figure is from `.noise`, with the input junctions' shot noise added as an upper estimate,
because BSIM4 in ngspice has none. The stretch rows: CMRR over the 30 samples is at least 64.7 dB
(50 dB asked), and the lower band edge at 70 C is 0.39 Hz at tt, 0.28 Hz on ss devices and 0.79 Hz
at ff_hot (1 Hz asked).

The project adds rows of its own to the same run:

| row | limit | tt | ss_cold | ff_hot | 30 samples |
| --- | --- | --- | --- | --- | --- |
| output offset, OUT against VCM | at most 20 mV | 0.11 mV | 3.4 mV | 5.9 mV | |
| servo output against VCM | at most 60 mV | 0.27 mV | 0.54 mV | 0.92 mV | 54.2 mV |
| common-mode loop phase margin | at least 50 deg | 105.6 deg | 111.2 deg | 66.8 deg | |
| MN5 and MN6 currents | 200 to 500 nA | 318, 316 nA | 324, 320 nA | 270, 276 nA | 258 to 368 nA |
| current-source headroom above 4 UT | at least 0 | 110.5 mV | 7.9 mV | 96.7 mV | |
| MP7 headroom above 4 UT | at least 0 | 165.5 mV | 170.4 mV | 82.5 mV | |
| midband gain at 0 C and 70 C, tt devices | 39 to 41 dB | 40.31, 40.25 dB | | | |
| lower band edge at 0 C and 70 C, tt devices | at most 5 Hz | 0.067, 0.39 Hz | | | |
| largest OTA input node against Cin (stretch) | at most 10 % | 17.6 % | 17.3 % | 16.6 % | |
| servo output against VCM, well junctions simulated | at most 60 mV | 0.43 mV | 1.53 mV | 0.95 mV | 54.1 mV |
| input body forward bias, well junctions simulated | at most 100 mV | 31.3 mV | 59.4 mV | 50.1 mV | |

The last two rows come from the `wells` bench, the only one that simulates the well junctions. It
places the kit's well diode cards without series resistance beside every well of the netlist, the
drawn OTA's from its layout and the other blocks' from their well estimates, and compares the
channel's operating point with and without them. The junction currents move the PMOS input wells
by -12.2 mV at tt and -34.9 mV at ff_hot and the NMOS input wells by +1.9 and +5.4 mV, equally on
both sides, so VS moves by at most 0.99 mV at the three corners and 0.40 mV over the 30 samples. `doc/notes-wells.rst` says why the other benches carry
no well junction current.

The drawn OTA has its own configuration, `signoff/ota.toml`, which passes DRC (KLayout and Magic),
LVS and extraction, and gives 60.67, 57.64 and 60.09 dB of open-loop gain at tt, ss_cold and ff_hot
on the extracted OTA alone. The cell is 213.2 um by 737.3 um (157169 um2).

The crossings beyond the three corners (slow and cold with low R and C, fast and hot at 0.45 V, sf,
fs, and one side's input junctions scaled by 2 %) meet every row, as `doc/crossings.rst` records.
Three planted faults stand as `[[fault]]` entries, two circuit slips in `signoff/channel.toml` and
one layout slip in `signoff/ota.toml`, each a patch in `tests/faults/`. The input capacitor typed as
130 units fails midband_gain, an unscaled output-stage replica fails the MN5 current row, and lvtn
left off the PMOS fails LVS. `doc/faults.rst` gives their figures.

`signoff/pending` lists what is open: the model and its agreement row, the datasheet, the plots,
well leakage (not simulated) and fs at 70 C, where the channel loses gain.
`doc/design_notes.rst` records the failures met and `doc/design_review.rst` the review findings.

## Commands

The main job, every channel bench at the typical corner:

    make sim

The tests (this builds the body-sweep tables first):

    make test

The whole sign-off over corners and mismatch, as CI runs it:

    make signoff

The drawn and extracted OTA, with the list of its well junctions, which `make sim` and
`make signoff` build first:

    make extracted

Other targets: `make tables` builds the body-sweep gm/ID tables into `build/tables/`, `make size`
prints every device's width and its operating points at ss and tt from them (`python3 -m mbf.size
--check` holds the netlists to it), `make netlists` types out `circuit/mbf_feedback.spice`,
`make layout` draws `build/layout/mbf_ota.gds`, and `make crossings` runs the crossings. `make plots`
is not built yet and fails with a message.

## Tools

The project needs ngspice 45, the SKY130 PDK under `$PDK_ROOT`, Magic, netgen and KLayout, Python 3
with numpy, gdstk and pytest, and
`signoff`, the sign-off tool that runs the benches at every corner and holds each figure to the
specification's locked limits. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`.

## Tree

| folder | contents |
| --- | --- |
| `circuit/` | one hand-written subcircuit per block and the top level `mbf_channel`. `mbf_feedback.spice` is typed out by `mbf_feedback.py` beside it |
| `benches/` | plain ngspice decks, one per bench, and the shared electrode and reference models |
| `mbf/` | tables, sizing, stimulus, measurement and post scripts, the device-table reader, the finger merge and the crossing copy |
| `layout/` | the gdstk script of the OTA core and its picture script |
| `signoff/` | the channel and OTA configurations, the copied locked limits and the pending list |
| `crossings/` | the crossing configuration, run by `make crossings` and not by CI |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | architecture, layout, crossings, design review, design notes and the layout picture |
