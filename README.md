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

Every figure below is from the transistor schematic (no block is drawn yet), at the typical corner (tt, 1.2 V,
27 C), unless the row says otherwise. "Run" names the bench of `signoff/gull_radix.toml` that printed it.

RESULTS_TABLE

The rows of the specification that are not met or not built yet are listed, with their reasons, in
`signoff/pending`, which CI prints.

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

CPU_TABLE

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
