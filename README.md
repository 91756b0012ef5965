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
                                 |  dp dn to both dacs, dec to the logic
   clk --> clockgen --> p1 p1e p2 p2e stra strb ph      bias --> vbp vbpc vbnc vcmi vcmfb
   logic (rtl/) <-- dec ph      logic --> pd sel_ext zero force_en force_val mid
```

## Results

The rows of the specification that have a bench in this project, as the whole sign-off run
(`signoff run signoff/gull_radix.toml`, the run that `.ci/run` makes) printed them. Every figure is from the
transistor schematic, since no block is drawn yet. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C),
ss_hot (ss, 1.08 V, 125 C) and ff_hot (ff, 1.32 V, 125 C).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| ramp of 16 samples, error from the best-fit line | 1 LSB | RAMP_ERROR | | | | ramp |
| convert, error from the best-fit line | 1 LSB | 0.395 | 0.404 | 0.402 | 0.518 | convert |
| power at 1 MS/s, supply and references | 1 mW | 0.644 | | | | convert |
| wake-up, bias and common mode settled | 2 us | | 0.96 | | | wakeup |
| start-up from a discharged power-down | 2 us | 0.82 | 0.96 | 1.11 | 0.82 | wakeup |
| power-down current, clock running | 5 uA | | | | 3.33 | powerdown |
| phase margin, differential loop | 60 deg min | 75.1 | 77.7 | 76.5 | 71.3 | stability |
| phase margin, CMFB loop | 45 deg min | 80.3 | 79.2 | 80.0 | 80.2 | stability |

The ramp covers -0.39 to +0.39 V in 16 samples and rises once a frame, between samples, so that the loop takes the
same samples as from a continuous ramp at a simulation cost that a moving input would double.

The radix rows need the logic's fixed-point solve, which is not built yet, so they are open. The loop bench solves the
same captured decisions in floating point (the reference for that solve): its estimates differ from the radices of
the stage fits by 0.0027 % and 0.0023 % at tt, and by at most 0.0082 % and 0.0117 % (stage A and B, ff_hot),
against a limit of 0.03 %. The rows judged by the real-number model (ENOB, DNL, INL, their mismatch runs, the
model's agreement), the logic's bench and the flow are open too.

Other figures of the same run that a designer reads first:

| Figure | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|
| effective radix of stage A, B (stage fits) | 1.8553, 1.8553 | 1.8555, 1.8555 | 1.8545, 1.8544 | 1.8549, 1.8548 | convert |
| largest straight-line fit residual, stage A, B (uV) | 141, 12 | 164, 26 | 142, 26 | 90, 18 | convert |
| decoded input less sampled input, before quantisation (LSB) | 0.147 | 0.136 | 0.159 | 0.176 | convert |
| first decisions against the input's sign, beyond +-31 mV | 0 | 0 | 0 | 0 | convert |
| peak residue (mV, range +-410) | 355 | 355 | 355 | 355 | convert |
| amplify settling to 0.1 mV (ns, window 60) | 49.3 | 50.2 | 52.1 | 50.0 | convert |
| step of the residue at the clock edge before sampling (uV) | 83 | 115 | 75 | 66 | convert |
| power (mW) | 0.644 | 0.379 | 0.670 | 1.239 | convert |
| open-loop gain at the swing ends (dB) | 67.9 | 69.1 | 60.0 | 64.7 | stability |
| OTA current, each (uA) | 242 | 155 | 281 | 429 | stability |
| amplify noise, input referred, estimate from .noise (uV rms) | 119 | 98 | 138 | 145 | stability |

Power-down current at ff_hot (powerdown bench, input at positive full scale) is drawn from the supply (3.24 uA),
vcm (0.088 uA), the inputs (0.0001 uA) and the references (0.0002 uA). By block, from their own benches at ff_hot:
both OTAs 1.9 uA, bias 0.3 uA, comparator 0.17 uA, clock generator 0.78 uA with the clock running, and the leakage
of each switch block 0.09 uA.

The noise estimate is about twice the 60 uV that the plan budgets for the amplify step, which the ENOB rows will
have to carry once the model exists. The comparator's own bench (block_comparator, 5 fixed mismatch seeds) found an
input-referred offset sigma of 2.1 to 2.9 mV, about 10 mV at 3 sigma at ff_hot against the 31 mV window.

The rows of the specification that are not met or not built yet are listed, with their reasons, in
`signoff/pending`, which CI prints.

## Blocks

Each block has its own deck (benches/block_*.sp), run by hand at the four corners with the kit's models
(`make blocks` runs them through `signoff sim`). Their main figures, from those runs:

| Block | Devices | Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| clockgen | 86 MOS | non-overlap gap (ns, 1 to 3) | 1.47 | 2.48 | 2.35 | 1.04 |
| | | early lead of p1e (ns, 0.3 to 1) | 0.53 | 0.91 | 0.86 | 0.36 |
| comparator | 78 MOS | decision at 1 mV overdrive (ns, 3 max) | 1.52 | 2.30 | 2.50 | 1.28 |
| | | offset sigma, 5 mismatch seeds, both pairs (mV) | 2.3 | 2.1 | | 2.9 |
| mdac_switches | 94 MOS | sampling switch at 0.745 V (ohm) | 92 | 168 | 154 | 77 |
| | | old sample left after the gap reset (%) | 0.005 | 0.007 | 0.018 | 0.16 |
| mdac_core | 31 MOS, 26 unit capacitors | settling to 0.1 mV (ns, window 60) | 36.9 | 43.1 | 45.9 | 36.7 |
| bias | 29 MOS | settling after release (us) | 0.78 | 0.93 | 0.93 | 0.79 |

The device counts are over the plan's estimate for the whole loop (about 300), which is why the loop benches cost
more CPU than planned.

## Tools

The project needs ngspice 45 with OSDI and d_cosim (Icarus), Icarus Verilog, Verilator, Yosys with read_slang, the
IHP SG13G2 kit under `PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`, the sign-off
command of this machine. `signoff run signoff/gull_radix.toml` runs every bench at the corners of the locked limits
file and judges each row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure is on the pending list.

Set up and run the converter on transistors, converting a slow ramp at tt (about 25 minutes of one core):

    python3 -m pip install -r requirements.txt && make ramp-tt

Run the tests that CI runs (unit tests of the measurement code, RTL lint, synthesis and the sequencer test):

    make test

`.ci/run` installs the Python packages, prints the pending list, runs `make test` and then `signoff run` whole.

## CPU time

CPU seconds of one ngspice run, one thread, from the whole sign-off run with eight runs sharing the machine's eight
cores. Per microsecond of transient the loop takes 100 to 130 s at reltol 1e-4 and chgtol 1e-13, because it has
about 480 devices and each Newton iteration of the kit's PSP model costs about 8 ms for the whole netlist.

| Bench | Transient | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| ramp | 19.3 us | RAMP_CPU | | | |
| convert | 9.3 us | 1212 | 1030 | 1049 | 947 |
| loop | 8.0 us | 1021 | 878 | 889 | 817 |
| wakeup | 5.5 us | 459 | 476 | 440 | 430 |
| powerdown | 7.2 us | | | | 278 |

The ramp is over the 25 minutes that the plan allows a ramp run, and the whole sign-off run takes about an hour on
eight cores against the 40 minutes of the plan; both are recorded in the design notes.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and the top netlist `gull_radix.sp` with estimated wire loads |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice decks: the loop harness, one deck per row bench, one per block, and the d_cosim wrapper of the logic |
| gullradix/ | measurement code: waveform tables, the logic's log, stage fits, decoding, line fits and the reference solve |
| tests/ | unit tests of the measurement code, the sequencer test, and their cases |
| signoff/ | the configuration, the copied limits file and the pending list |
| doc/ | the design review table and the design notes |
