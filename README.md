# Gull-radix

Gull-radix is a 10-bit, 1 MS/s cyclic analog-to-digital converter for IHP SG13G2, built on beta-expansion, for an
automotive sensor interface that wakes, calibrates, converts a burst and sleeps. Two flip-around MDACs with a design
radix of 1.86 pass the residue back and forth on a 14 MHz bit clock and make 13 decisions per sample. Finite OTA gain
and capacitor mismatch are not trimmed: the logic measures both stages' effective radices at every wake-up, with the
input shorted and the first decision of each stage forced both ways, and decodes with them.

```
            extp/extn (0.8 Vpp differential)          vrefp vrefn vcm
                 |                                         |
        +--------v--------+   residue of A    +-----------v-----+
        | mdac_switches A |------------------>| mdac_switches B |
        | mdac_core A     |<------------------| mdac_core B     |
        +--------+--------+   residue of B    +--------+--------+
                 | Cs bottom plates of A               | Cs bottom plates of B
                 +------------> comparator <-----------+
                                 |  dp dn to both dacs, each dac's state back to dec
   clk --> clockgen --> p1 p1e p2 p2e stra strb ph      bias --> vbp vbpc vbnc vcmi vcmfb
   logic (rtl/) <-- dec ph      logic --> pd sel_ext zero force_en force_val mid
```

The MDAC core (the OTA with its Cs/Cf array and CMFB capacitors) is drawn by `layout/mdac_core.py`, a klayout.db
script, with the Cs and Cf units of both sides in a common centroid inside a ring of dummies and every pair of the OTA
interleaved. The other blocks are transistor schematics.

![layout of the mdac core](doc/mdac_core_layout.png)

## Results

The rows of the specification that have a bench in this project, as the closing sign-off run of this revision
printed them (`.ci/run` on a clean clone, which runs `signoff run` on `signoff/mdac_core.toml` and
`signoff/gull_radix.toml`). Every loop figure is from transistors with both MDAC cores as the extracted layout
(capacitance only, parallel fingers merged) and the other blocks as schematics. The corners are tt (1.2 V, 27 C),
ss_cold (ss, 1.08 V, -40 C), ss_hot (ss, 1.08 V, 125 C) and ff_hot (ff, 1.32 V, 125 C).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| ramp of 16 samples, error from the best-fit line | 1 LSB | 0.505 | | | | ramp |
| convert, error from the best-fit line | 1 LSB | 0.364 | 0.369 | 0.451 | 0.412 | convert |
| power at 1 MS/s, supply and references | 1 mW | 0.661 | | | | convert |
| wake-up, bias and common mode settled | 2 us | | 0.678 | | | wakeup |
| start-up from a discharged power-down | 2 us | 0.677 | 0.678 | 0.963 | 0.820 | wakeup |
| power-down current, clock running | 5 uA | | | | 3.39 | powerdown |
| phase margin, differential loop | 60 deg min | 76.2 | 79.1 | 77.9 | 72.4 | stability |
| phase margin, CMFB loop | 45 deg min | 77.1 | 76.9 | 77.9 | 78.2 | stability |
| phase margin, booster loops | 45 deg min | 54.5 | 54.7 | 56.8 | 54.0 | stability |
| phase margin of the drawn core, extracted | 60 deg min | 77.4 | 79.3 | 78.7 | 75.3 | core |

The project's own rows, in the same run:

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| bias and common-mode start-up, block bench | 2 us | 0.643 | 1.14 | 0.785 | 0.785 | block_bias |
| late decisions, phases with both or neither dac set closed | 0 | | | | 0 | late |
| late decisions, dec different from the dac | 0 | | | | 0 | late |
| decisions that resolved after the phase edge | 1 at least | | | | 3 | late |

The drawn core passes the kit's DRC deck and LVS, its area is 30,684 um2 (191.4 by 160.3 um), and
the planted faults are caught (a bias without its start-up device fails bias_startup, a unit capacitor moved from Cs
to Cf in the layout script fails LVS).

The radix rows need the logic's fixed-point solve, which is not built yet, so they are open. The loop bench solves the
same captured decisions in floating point (the reference for that solve) on the extracted core. Its estimates
differ from the radices of the stage fits by the figures below, against a limit of 0.03 %. The rows judged by the
real-number model (ENOB, DNL, INL, their mismatch runs, the model's agreement), the logic's bench and the flow are
open too.

| Figure | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|
| reference radix estimate less stage fit, stage A (%) | 0.0015 | 0.0024 | 0.0011 | 0.0003 | loop |
| reference radix estimate less stage fit, stage B (%) | 0.0007 | 0.0003 | 0.0021 | 0.0014 | loop |
| effective radix of stage A, B (stage fits) | 1.8578, 1.8578 | 1.8578, 1.8578 | 1.8565, 1.8565 | 1.8576, 1.8576 | loop |
| largest straight-line fit residual, stage A (uV) | 131 | 173 | 138 | 102 | convert |
| largest straight-line fit residual, stage B (uV) | 7.41 | 15.7 | 10.3 | 8.81 | convert |
| decoded input less sampled input, before quantisation (LSB) | 0.104 | 0.083 | 0.098 | 0.090 | convert |
| first decisions against the input's sign, beyond +-31 mV | 0 | 0 | 0 | 0 | convert |
| peak residue (mV, range +-410) | 355 | 355 | 355 | 355 | convert |
| amplify settling to 0.1 mV (ns, window 60) | 52.6 | 58.5 | 59.5 | 54.8 | convert |
| step of the residue at the clock edge before sampling (uV) | 90.2 | 120 | 87.4 | 67.4 | convert |
| power (mW) | 0.661 | 0.389 | 0.686 | 1.28 | convert |
| open-loop gain at the swing ends (dB) | 68.8 | 69.8 | 60.7 | 65.9 | stability |
| OTA current, each (uA) | 242 | 155 | 281 | 429 | stability |
| amplify noise, input referred, estimate from .noise (uV rms) | 111 | 92.7 | 130 | 136 | stability |

Power-down current at ff_hot (powerdown bench, input at positive full scale) is drawn from the supply (3.29 uA),
vcm (0.10 uA), the references (0.0002 uA) and the inputs (0.0001 uA).

The amplify noise is about twice the 60 uV that the plan budgets. The .noise breakdown (stability bench, 1 kHz to
2 GHz, an estimate) puts most of it in the gain-boosting amplifiers, whose input noise moves the fold node. Meeting
the budget would take about 2.3 times the capacitance and gm, over the 1 mW row, so the figure stands in the pending
list and the model's ENOB and DNL rows will have to carry it.

The rows of the specification that are not met or not built yet, and the figures of the plan that are missed, are
listed with their reasons in `signoff/pending`, which CI prints.

## Blocks

Each block has its own deck (benches/block_*.sp), run by hand with the kit's models (`make blocks` at the four
corners, `make crossings` at the crossings of the ranges, `make mismatch` over 8 fixed mismatch seeds at tt). Their
main figures, from those runs of this revision's circuits (the crossings are in doc/crossings.rst):

| Block | Devices | Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| clockgen | 86 MOS | non-overlap gap (ns, 1 to 3) | 1.47 | 2.48 | 2.35 | 1.04 |
| | | early lead of p1e (ns, 0.3 to 1) | 0.53 | 0.91 | 0.86 | 0.36 |
| comparator | 78 MOS | decision at 1 mV overdrive (ns, 3 max) | 1.54 | 2.32 | 2.52 | 1.29 |
| mdac_switches | 118 MOS | sampling switch at 0.745 V (ohm) | 91 | 165 | 153 | 76 |
| | | dac switch on after the phase edge (ns, 1 max) | 0.56 | 0.80 | 0.86 | 0.44 |
| | | old sample left at the input after a residue of opposite sign (uV) | 0.8 | 1.8 | 1.1 | 0.5 |
| | | largest Vds of a booster's release device (V, 1.6 max) | 1.26 | 1.25 | 1.19 | 1.43 |
| mdac_core | 31 MOS, 26 unit capacitors | settling to 0.1 mV, OTA block bench (ns, window 60) | 30.6 | 48.8 | 40.6 | 34.2 |
| | | settling to 10 uV, OTA block bench (ns) | 42.9 | 57.2 | 46.6 | 46.6 |
| bias | 29 MOS | settling after release, block_bias in the closing run (us) | 0.64 | 1.14 | 0.79 | 0.79 |

The OTA block bench settles the schematic core through the bench's own switches, so the loop benches'
figure on the extracted core (above, and 60.3 and 60.9 ns in the loop bench at ss_cold and ss_hot) is the one that
counts. It reaches the 60 ns window at the slow corners, because the drawn core adds about 140 fF on each top plate
and lowers the feedback factor. Linear incomplete settling is a gain error that the radix absorbs, and the convert
row holds at 0.45 LSB, but the margin is gone, so the figure is listed.

Mismatch over 8 fixed seeds at tt (`make mismatch`): the comparator's input offset has a sigma of 2.4 mV
(pair on stage A) and 3.8 mV (pair on stage B), 11.3 mV at 3 sigma at most against the 12 mV
budget. The OTA's output offset in its amplify phase has a sigma of 3.0 mV, 8.9 mV at 3 sigma,
just over the 8 mV of over-range that the plan allows (listed), and its output common mode a sigma of
6.4 mV, inside the swing.

## Tools

The project needs ngspice 45 with OSDI and d_cosim (Icarus), Icarus Verilog, Verilator, Yosys with read_slang,
OpenROAD with the OpenROAD flow scripts (`FLOW_HOME`, platform ihp-sg13g2), KLayout with its Python module, the IHP
SG13G2 kit under `PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`, the sign-off command of
this machine. `signoff run` runs every bench at the corners of the locked limits file and judges each row, and for
the drawn core also DRC, LVS and extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is on the pending list.

Set up, draw and extract the core, and run the converter on transistors, converting a slow ramp at tt (about 25
minutes of one core):

    python3 -m pip install -r requirements.txt && make ramp-tt

Run the tests that CI runs (unit tests of the measurement code, RTL lint and synthesis, the sequencer test and the
reset test):

    make test

`.ci/run` installs the Python packages, prints the pending list, runs `make test`, draws and extracts the core
(`make layout extracted`), runs `signoff run` on both configurations whole, and prints the CPU time of every run.
The datasheet's curves and table come from a whole run's folder (`python3 doc/plots.py build/signoff/gull_radix`
and `python3 doc/characteristics.py build/signoff/gull_radix --run NAME > doc/characteristics.rst`).

## CPU time

CPU seconds of each ngspice run, one thread, from the closing sign-off run with up to eight runs sharing the
machine's eight cores. The loop has about 530 devices and runs at 100 to 117 s of CPU per microsecond of transient
at reltol 1e-4 and chgtol 1e-13, because each Newton iteration of the kit's PSP model costs about 7 ms for the whole
netlist. The loop benches start from a discharged power-down, with no operating point.

| Bench | Transient | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| ramp | 18.3 us | 2027 | | | |
| convert | 8.3 us | 919 | 973 | 852 | 870 |
| loop | 8.0 us | 861 | 887 | 816 | 843 |
| wakeup | 3.6 us | 349 | 386 | 337 | 321 |
| powerdown | 7.2 us | | | | 238 |
| late | 3.3 us | | | | 450 |
| stability | ac and noise | 3 | 8 | 3 | 1 |
| block_bias, and again with the planted fault | 2.7 us | 36, 25 | 35, 31 | 32, 30 | 22, 33 |
| core (mdac_core.toml, extracted core) | ac | 18 | 14 | 8 | 10 |

The closing run took 36 minutes on eight cores and 11,441 s of ngspice CPU, 3.18 core-hours, over the 3 core-hours
that a two-core machine allows and the 2.5 that the plan leaves for this part. The whole run before it, on the same
netlists (only the wake-up script differed), took 9,095 s, 2.53 core-hours, with the ramp at 1,561 s, so the CPU
seconds of a run vary by about a quarter from one whole run to the next on this machine. The ramp took 34 minutes of
one core in the closing run, over the 30 minutes that the plan allows it. Both misses are listed in
`signoff/pending` with the steps that would cut them.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and the top netlist `gull_radix.sp` with estimated wire loads |
| layout/ | the klayout.db script that draws the MDAC core, and the one that draws its picture |
| rtl/ | the calibration logic in SystemVerilog: sequencer, fixed-point solve, encoder |
| model/ | the real-number model of the loop and its conversion top |
| flow/ | the OpenROAD flow configuration, constraints and timing script of the logic |
| benches/ | ngspice decks: the loop harness, one deck per row bench, one per block, the model bench's block decks, the logic bench and the d_cosim wrapper of the logic |
| gullradix/ | measurement code: waveform tables, the logic's log, stage fits, decoding, line fits, the reference solve, the replay of captures, spectrum and code density, the model, logic and flow benches, the merge of extracted fingers and the CPU table |
| tests/ | unit tests, the RTL tests, their cases, and the planted faults |
| signoff/ | the configurations, the copied limits files and the pending list |
| crossings/ | the configuration of the crossing corners, outside CI |
| doc/ | the datasheet, the design review table, the design notes, the crossings, the curves and their generators |
