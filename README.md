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
                                     | VBN VBP VB4
 VDD -[mbf_vcm]- VNB VCM VPB    IREF-[mbf_bias]
```

Each electrode drives two feedback networks (`mbf_feedback`), one into the NMOS bodies referred to
VNB and one into the PMOS bodies referred to VPB. The inverting networks return OUT through Cf, the
non-inverting ones return VCM. In band, OUT - VCM = -(Cin/Cf)(V(ELEC) - V(ELREF)) with Cin/Cf = 115.

## Pins

| pin | direction | function |
| --- | --- | --- |
| VDD, VSS | supply | 0.45 to 0.55 V |
| ELEC, ELREF | input | recording and reference electrodes, AC coupled |
| IREF | input | 100 nA reference current into the chip |
| OUT | output | amplified signal around VCM, 1 pF load |
| VCM | output | analog ground at VDD/2 |

## Results

Every figure below is from the schematic with estimated wire and well loads, from one whole run of
`signoff run signoff/channel.toml` at tt (0.5 V, 27 C). No layout exists yet.

| row | limit | tt |
| --- | --- | --- |
| midband gain, 1 kHz, 1 mVpp | 39 to 41 dB | 40.18 dB |
| upper band edge | at least 10 kHz | 45.0 kHz |
| lower band edge | at most 5 Hz | 0.89 Hz |
| CMRR at 50 Hz | at least 40 dB | 54.9 dB |
| CMRR at 50 Hz, 30 mismatch samples | at least 40 dB | 30.5 dB lowest, 9 samples below |
| input noise, 10 Hz to 10 kHz | at most 25 uVrms | 21.6 uVrms (18.5 from .noise, 11.1 from an upper estimate of junction shot noise) |
| phase margin, main loop | at least 50 deg | 75.6 deg at 31.5 kHz |
| phase margin, servo loop | at least 50 deg | 78.4 deg at 1.11 Hz |
| supply power | at most 5 uW | 2.68 uW |
| OTA open-loop gain | at least 56 dB | 67.9 dB |
| synthetic neural record, residual | at most 5 % | 2.98 % |
| gain 0.4 s after power-up | 39 to 41 dB | 40.17 dB |

The project adds rows of its own to the same run:

| row | limit | tt |
| --- | --- | --- |
| output offset, OUT against VCM | at most 20 mV | 0.46 mV |
| servo output against VCM, 30 mismatch samples | at most 60 mV | 35.0 mV largest |
| largest OTA input node against Cin (stretch) | at most 10 % | 90.1 % |

The slow and fast corners do not meet the specification yet. At ss_cold (0.45 V, 0 C) the PMOS bias
collapses and the channel does not amplify. At ff_hot the OTA gives 55.1 dB of open-loop gain and
the channel 38.4 dB, and the lower band edge is 6.1 Hz. The servo resistor follows the current of
the VBS branch, which carries 7.0 nA there instead of 2.5 nA.
`signoff/pending` lists every open row with its reason, and `doc/design_notes.rst` records the
failures met so far.

## Commands

The main job, every channel bench at the typical corner:

    make sim

The tests (this builds the body-sweep tables first):

    make test

The whole sign-off over corners and mismatch, as CI runs it:

    make signoff

Other targets: `make tables` builds the body-sweep gm/ID tables into `build/tables/`, `make size`
prints every device's width and operating point from them, and `make netlists` types out
`circuit/mbf_feedback.spice`. `make layout`, `make crossings` and `make plots` are not built yet
and fail with a message.

## Tools

The project needs ngspice 45, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy and pytest, and
`signoff`, the sign-off tool that runs the benches at every corner and holds each figure to the
specification's locked limits. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`.

## Tree

| folder | contents |
| --- | --- |
| `circuit/` | one hand-written subcircuit per block and the top level `mbf_channel`. `mbf_feedback.spice` is typed out by `mbf_feedback.py` beside it |
| `benches/` | plain ngspice decks, one per bench, and the shared electrode and reference models |
| `mbf/` | tables, sizing, stimulus, measurement and post scripts |
| `signoff/` | the configuration, the copied locked limits and the pending list |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `doc/` | design review and design notes |
