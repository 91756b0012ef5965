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

The converter's datasheet, `doc/datasheet.rst`, gives its pins, timing, characteristics over corners and curves.
Every figure below is from the closing sign-off run of this revision (`.ci/run` on a clean clone of e2b96d1, which
runs `signoff run` on `signoff/mdac_core.toml` and `signoff/gull_radix.toml`). Transistor figures have both MDAC
cores as the extracted layout (capacitance only, parallel fingers merged) and the other blocks as schematics, except
the stability bench's: its loop phase margins and amplify-noise estimates break the loops of the schematic OTA and
capacitor array (subcircuits ota and mdac_array), which the extracted core does not replace; the core bench gives the
drawn core's own phase margin. Model figures come from the real-number model with parameters that the model bench
measures on those transistors at the same corner or mismatch sample, with noise from the .noise estimates. The
converter's power adds the routed logic's power to the analog macro's: OpenSTA's report_power with the kit's typical
Liberty (1.2 V, 25 C), the routed parasitics and the switching activity of a gate-level simulation of the route with
its typical delays around the real-number model (power bench). The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V,
-40 C), ss_hot (ss, 1.08 V, 125 C) and ff_hot (ff, 1.32 V, 125 C).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| ENOB, 490 kHz at -1 dBFS, 1 MS/s | 9 bit min | 9.55 | 9.58 | 9.48 | 9.47 | model |
| DNL | 0.5 LSB | 0.31 | 0.34 | 0.31 | 0.39 | model |
| INL | 1 LSB | 0.42 | 0.47 | 0.47 | 0.46 | model |
| ENOB, DNL, INL over 8 mismatch samples at tt | as above | 9.54 to 9.58, 0.34 to 0.42, 0.36 to 0.43 | | | | model |
| ENOB at 1 MS/s (stretch) | 9.5 bit min | 9.55 | 9.58 | 9.48, missed | 9.47, missed | model |
| ENOB at 2 MS/s, 28 MHz (stretch) | 9 bit min | 9.55 | 6.86, missed | 8.96, missed | 9.48 | model |
| comparator offset before calibration (reported) | | 0.02 (0.7 to 5.6 over the samples) | 0.02 | 0.02 | 0.16 | model |
| radix spread from the noise estimate, 1 sigma (reported) | | 0.058 (0.054 to 0.058 over the samples) | 0.048 | 0.066 | 0.070 | model |
| radix error of the logic's estimate, stage A | 0.03 % | 0.0013 | 0.0020 | 0.0007 | 0.0015 | loop |
| radix error of the logic's estimate, stage B | 0.03 % | 0.0008 | 0.0007 | 0.0027 | 0.0011 | loop |
| noiseless model against transistors, radix estimates | 0.05 % | 0.0012 | | | | loop |
| ramp of 16 samples, error from the best-fit line | 1 LSB | 0.505 | | | | ramp |
| convert, error from the best-fit line | 1 LSB | 0.364 | 0.369 | 0.452 | 0.412 | convert |
| power at 1 MS/s, converter: analog macro and calibration logic | 1 mW | 0.787 (0.661 and 0.127) | | | | power |
| power at 1 MS/s, analog macro alone, DC levels | 1 mW | 0.661 | | | | convert |
| wake-up, bias and common mode settled | 2 us | | 0.821 | | | wakeup |
| start-up from a discharged power-down | 2 us | 0.820 | 0.821 | 0.821 | 0.677 | wakeup |
| power-down current of the analog loop and clock generator, clock running | 5 uA | | | | 3.41 | powerdown |
| phase margin, differential loop | 60 deg min | 76.2 | 79.1 | 77.9 | 72.4 | stability |
| phase margin, CMFB loop | 45 deg min | 77.1 | 76.9 | 77.9 | 78.2 | stability |
| phase margin, booster loops | 45 deg min | 54.5 | 54.7 | 56.8 | 54.0 | stability |
| phase margin of the drawn core, extracted | 60 deg min | 77.4 | 79.3 | 78.7 | 75.3 | core |
| calibration, release to solved | 560 cycles | 485 | | | | logic |
| first code after wake-up, 14 MHz | 45 us | 36.0 | | | | logic |
| failed checks of the logic bench | 0 | 0 | | | | logic |
| unknown outputs after reset | 0 | 0 | | | | logic |
| setup slack, slow and fast libraries, 5 % derate, 28 MHz | 0 ns min | 4.42 | | | | flow |
| hold slack, same | 0 ns min | 0.094 | | | | flow |
| routing, antenna and timing-check violations | 0 | 0 | | | | flow |

The project's own rows, in the same run:

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| fitted radix of stage A and B, inside the comparator's threshold budget | 1.92 max | 1.8582, 1.8588 | | | | model |
| bias and common-mode start-up, block bench | 2 us | 0.643 | 1.14 | 0.785 | 0.785 | block_bias |
| late decisions, phases with both or neither dac set closed | 0 | | | | 0 | late |
| late decisions, dec different from the dac | 0 | | | | 0 | late |
| decisions that resolved after the phase edge | 1 at least | | | | 2 | late |

The power-down current covers the analog loop and the clock generator. With the bit clock running and en low, the
calibration logic draws 18.8 uW more at tt (power bench, typical Liberty). While it calibrates, in the 36 us after
each wake-up, the logic draws 0.728 mW.

Every row of the specification is met in that run; the stretch rows at 9.5 bit and at 2 MS/s are missed at the
corners marked, where amplify at ss_cold does not settle in half a 28 MHz cycle. The planted faults: a bias without
its start-up device fails bias_startup, a Cs array of 7 units over 6 (fitted radix 2.19) fails radix_window_a, a
sign error in the Newton step fails logic_failures (194 failed checks), and a unit capacitor moved from Cs to Cf
in the layout script fails LVS. The drawn core passes the kit's DRC deck and LVS, and its area is 30,684 um2
(191.4 by 160.3 um). The routed logic takes 207,190 um2 (18,629 cells).

The rows that are not met, and the figures of the plan that are missed, stand with their reasons in
`signoff/pending`, which CI prints.

## Blocks

Each block has its own deck (benches/block_*.sp), run by hand with the kit's models (`make blocks` at the four
corners, `make crossings` at the crossings of the ranges, `make mismatch` over 8 fixed mismatch seeds at tt). Their
main figures, from those runs (the crossings are in doc/crossings.rst). The switch block's mid-scale path changed
after them, and its bench was run again at ss_cold and ff_hot only, where the booster figures moved by less than
1 mV and the mid-scale short now closes sooner:

| Block | Devices | Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| clockgen | 86 MOS | non-overlap gap (ns, 1 to 3) | 1.47 | 2.48 | 2.35 | 1.04 |
| | | early lead of p1e (ns, 0.3 to 1) | 0.53 | 0.91 | 0.86 | 0.36 |
| comparator | 78 MOS | decision at 1 mV overdrive (ns, 3 max) | 1.54 | 2.32 | 2.52 | 1.29 |
| mdac_switches | 124 MOS | sampling switch at 0.745 V (ohm) | 91 | 165 | 153 | 76 |
| | | dac switch on after the phase edge (ns, 1 max) | 0.56 | 0.80 | 0.86 | 0.44 |
| | | old sample left at the input after a residue of opposite sign (uV) | 0.8 | 1.8 | 1.1 | 0.5 |
| | | mid-scale short closed after the phase edge (ns) | | 0.58 | | 0.33 |
| | | largest Vds of a booster's release device (V, 1.6 max) | 1.26 | 1.25 | 1.19 | 1.43 |
| mdac_core | 31 MOS, 26 unit capacitors | settling to 0.1 mV, OTA block bench (ns, window 60) | 30.6 | 48.8 | 40.6 | 34.2 |
| | | settling to 10 uV, OTA block bench (ns) | 42.9 | 57.2 | 46.6 | 46.6 |
| bias | 29 MOS | settling after release, block_bias in the closing run (us) | 0.64 | 1.14 | 0.79 | 0.79 |

The OTA block bench settles the schematic core through the bench's own switches, so the loop benches'
figure on the extracted core (above, and 60.3 and 60.8 ns in the loop bench at ss_cold and ss_hot) is the one that
counts. It reaches the 60 ns window at the slow corners, because the drawn core adds about 140 fF on each top plate
and lowers the feedback factor. Linear incomplete settling is a gain error that the radix absorbs, and the convert
row holds at 0.45 LSB, but the margin is gone, so the figure is listed. The loop decks merge the drawn core's
parallel fingers, and the kit's PSP model gives a multi-finger device about 12 % less gate capacitance than its
single fingers; with the NMOS cascode fingers kept apart, convert at ss_hot settles in 61.6 ns (design notes,
Settling of the drawn core).

Mismatch over 8 fixed seeds at tt (`make mismatch`): the comparator's input offset has a sigma of 2.4 mV
(pair on stage A) and 3.8 mV (pair on stage B), 11.3 mV at 3 sigma at most against the 12 mV
budget. The OTA's output offset in its amplify phase has a sigma of 3.0 mV, 8.9 mV at 3 sigma,
just over the 8 mV of over-range that the plan allows (listed; 10.8 mV with the drawn core's devices, whose order
gives each seed other draws), and its output common mode a sigma of 6.4 mV, inside the swing.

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

`.ci/run` installs the Python packages, prints the pending list, runs `make test`, starts the logic's route
(`make flow`) in the background, draws and extracts the core (`make layout extracted`), runs `signoff run` on both
configurations whole, and prints the CPU time of every run. The route holds a lock while it runs and stamps the
sources it was made from, and the flow and power benches wait for the lock and refuse a route of other sources.
The datasheet's curves and table come from a whole run's folder (`python3 doc/plots.py build/signoff/gull_radix`
and `python3 doc/characteristics.py build/signoff/gull_radix --run NAME > doc/characteristics.rst`).

## CPU time

CPU seconds of each run in the closing run (`.ci/run` on a clean clone of e2b96d1, 22 minutes on this machine's
eight cores, an AMD EPYC with one thread a core). Every deck prints spice_cpu_s, the user and system time of its own
ngspice process, and the command benches (model, logic, flow) and the power bench's gate-level post print the CPU
time of their child processes. ngspice's own analysis time is elapsed time in this build and is not used. The loop
has about 540 devices and costs 2.5 to 2.8 s of CPU a bit cycle with the KLU solver in the loop, convert and ramp
decks of this run. The run of 75f20db, on the same netlists and an earlier machine, took 4.2 to 6.8 s a bit cycle
and about 2.2 times the CPU in all.

| Bench | tt | ss_cold | ss_hot | ff_hot | samples at tt |
|---|---|---|---|---|---|
| ramp, 18.45 us | 665 |  |  |  |  |
| convert, 8.45 us | 309 | 313 | 294 | 296 |  |
| loop, 8.15 us | 293 | 319 | 281 | 287 |  |
| power, 4.45 us and the logic's gate-level run | 226 (174 and 52) |  |  |  |  |
| wakeup, 3.6 us | 122 | 131 | 116 | 114 |  |
| powerdown, 7.2 us |  |  |  | 88 |  |
| late, 3.3 us |  |  |  | 139 |  |
| stability, ac and noise | 2 | 4 | 2 | 1 |  |
| block_bias | 12 | 12 | 12 | 12 |  |
| model | 228 | 234 | 221 | 211 | 8 runs, 124 to 129 |
| logic | 5 |  |  |  |  |
| flow (route by make flow on 4 threads, and timing) | 1081 |  |  |  |  |
| core (mdac_core.toml, extracted core) | 8 | 8 | 4 | 5 |  |

The planted faults: bias_no_startup (block_bias) 49 s, cs_array_radix (model) 206 s, newton_sign (logic) 6 s.
Simulation adds up to 6,249 s, 1.74 core-hours, within the 3 core-hours that a two-core machine allows, and the
flow takes 1,081 s more (the route about 11 minutes beside sign-off). The model bench takes 1,906 s, 0.53
core-hours, against the 0.5 that the plan leaves it. The run of 75f20db took 13,767 s of simulation and 2,721 s of
flow on the earlier machine, so CPU time depends on the machine that CI gets; `signoff/pending` keeps ci_cpu and
flow_time with both figures, and model_cpu.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and the top netlist `gull_radix.sp` with estimated wire loads |
| layout/ | the klayout.db script that draws the MDAC core, and the one that draws its picture |
| rtl/ | the calibration logic in SystemVerilog: sequencer, fixed-point solve, encoder, clock gate |
| model/ | the real-number model of the loop and its conversion top |
| flow/ | the OpenROAD flow configuration, constraints and timing script of the logic |
| benches/ | ngspice decks: the loop harness, one deck per row bench, one per block, the model bench's block decks, the logic bench and the d_cosim wrapper of the logic |
| gullradix/ | measurement code: waveform tables, the logic's log, stage fits, decoding, line fits, the reference solve, the replay of captures, spectrum and code density, the model, logic, power and flow benches, the merge of extracted fingers and the CPU table |
| tests/ | unit tests, the RTL tests, their cases, and the planted faults |
| signoff/ | the configurations, the copied limits files and the pending list |
| crossings/ | the configuration of the crossing corners, outside CI |
| doc/ | the datasheet, the design review table, the design notes, the crossings, the curves and their generators |
