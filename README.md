# Escalo

Escalo is one channel of a biopotential amplifier for a wearable ECG or EEG patch, on SKY130. The
input is chopped at 5 kHz ahead of 10 pF MIM input capacitors, amplified by a current-reuse
telescopic OTA with capacitive feedback inside the chopped domain, and brought back to baseband by a
discrete-time parametric amplifier (DTPA). The DTPA's nfet_01v8 varactors track the OTA output,
hold it and boost it as their channel empties, so the demodulator adds about 6 dB of gain and
cancels the OTA's correlated low-frequency noise. A source follower with a first-order low-pass
drives the 10 pF load. A DC servo integrates the output and feeds it back through 3 pF capacitors
and a chopper of its own into the summing nodes, so an electrode offset is taken out ahead of the
OTA. A SETTLE pin selects its fast-settle mode. A SystemVerilog sequencer makes every phase from a
160 kHz clock. The channel runs from 1.62 to 1.98 V at 0 to 70 C and has two pin-selected gain
ranges (40 dB and 28 dB of capacitive gain).

```
 INP -[chopper]-+- Cin 10p -+- snp -[OTA]- onp -+- DTPA A+ (tracks onp in PH1) -+
 INN -[ PH1/2 ]-+- Cin 10p -+- snn -[   ]- onn -+- DTPA B+ (tracks onn in PH2) -+-[follower]- OUTP
                 Cfb 100f or 400f (RANGE)       +- DTPA A- (tracks onn in PH1) -+
                 pseudo-resistor, reset switch  +- DTPA B- (tracks onp in PH2) -+-[follower]- OUTN
 snp, snn -+- C_s 3p -[servo chopper SPH1/2]- vsp, vsn -[servo integrator]- OUTP - OUTN
 CLK 160k -[seq.sv in d_cosim]-[sky130_fd_sc_hd drivers]- PH1 PH2 TRK BST RD RST RNG FAST
 SETTLE -'
```

## Results

The OTA and the demodulator are drawn (`layout/core.py`) and every bench of the channel simulates
their Magic extraction, capacitance only, with the front end, the followers and the drivers as
schematics. The figures below come from the sign-off run of commit 72dc2b8 on a clean clone
(2026-12-23) and are the worst over the corners tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C) and
fast_hot (ff, 1.98 V, 70 C) unless a row says otherwise. All corners of every row are in
`doc/performance.md`, and the datasheet is `doc/datasheet.md`.

| figure | limit | result | where |
|---|---|---|---|
| high-range gain, 1 mV at 100 Hz | 43 to 49 dB | 45.31 to 45.72 dB | slow_cold, fast_hot |
| range step | 11.3 to 12.7 dB | 11.83 to 11.93 dB | fast_hot, slow_cold |
| gain at 150 Hz minus 100 Hz, both ranges | within 3 dB | -0.07 dB at most | fast_hot |
| model, gain at 0.5 Hz minus 100 Hz, high range | within 3 dB | 0.033 dB at most | fast_hot |
| model, high-range gain from the block simulations (project row) | 43 to 49 dB | 45.32 to 45.84 dB | slow_cold, fast_hot |
| input-referred noise at 100 Hz (estimate from .noise with folding) | 200 nV/rtHz | 127.7 nV/rtHz | slow_cold |
| offset, 10 mismatch samples | 100 uV | 12.4 uV | tt |
| supply power, channel (transistors) | 7 uW | 4.27 uW | tt |
| sequencer power at 160 kHz (flow's estimate, project row) | 2.7 uW | 0.23 uW | tt Liberty |
| phase margin, differential loop, both ranges | 55 deg | 90.9 deg | tt |
| phase margin, CMFB loop | 55 deg | 62.2 deg | fast_hot |
| phase margin, CMFB loop, drawn OTA alone | 55 deg | 64.1 deg | fast_hot |
| demodulator boost, drawn demodulator | 5 to 8 dB | 5.41 to 6.04 dB | slow_cold, fast_hot |
| demodulator node in overload, at 1.98 V | 1.98 V | 1.19 V | slow_cold |
| SINAD from supply ramp and reset | 30 dB | 53.28 dB | slow_cold |
| start-up settling | 1000 us | 366 us | every corner |
| sequencer flow: routing violations | 0 | 0 | |
| sequencer flow: setup and hold slack, 5% derate | 0 ns | 0.117 ns (hold) | fast Liberty |
| CMRR at 50 Hz, 5 mismatch samples (stretch) | 70 dB | 94.0 dB | tt |
| 5 kHz ripple (stretch) | 1 mV | 0.045 mV | fast_hot |
| 5 kHz ripple with zero input, 10 mismatch samples (stretch) | 1 mV | 0.70 mV | tt |
| model against transistors, high-range gain (stretch) | 1 dB | 0.099 dB | fast_hot |
| OTA DC gain (project row) | 80 dB | 76.2 dB, missed | fast_hot |

Both drawn cells have zero DRC errors and an LVS match (`signoff/ota.toml` and `signoff/demod.toml`
end SIGNOFF PASS), and the four planted faults are caught: two in circuits (the CMFB's sense
polarity, the high-range feedback unit drawn at 200 fF), one in the layout (a varactor on the
other bank's boost line) and one in the logic (a track window on the chopper edge). The channel's
verdict is SIGNOFF OPEN: only the OTA's DC gain at fast_hot, at 1.98 V and at 1.62 V, is in
`signoff/pending`, after three attempts recorded in `doc/failures.md`. The noise figure is an
estimate, because ngspice has no periodic noise analysis. The channel's supply power leaves out the
sequencer, which runs in Icarus, and the flow's estimate of 0.23 uW brings the total to 4.51 uW. A
differential DC input of 1.3 mV (high range) or 5.3 mV (low range) takes the output 1% off its
line, and the channel has no DC servo (`make dcrange`, outside CI). `make test` took 7,618 CPU-s
(1,132 s on 8 cores), within its budget of 9,000 CPU-s.

## Getting started

The machine needs ngspice 45, Icarus Verilog, GNU make, Python 3 with pip, the SKY130A PDK under
`$PDK_ROOT`, Magic and netgen, a Python with the klayout module (`$PYTHON_EXE`), Yosys, OpenROAD
and OpenSTA with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, and the sign-off command
`signoff`, which judges every figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in
`signoff/pending` the verdict is SIGNOFF OPEN.

Set up a fresh machine (Python packages, the sequencer build and the drawn core):

    make setup

Run the main job, the whole channel at the typical corner, which writes its output plot to
`doc/output_tt.png`:

    make channel

Run the real-number model with its block simulations at one corner, and the sequencer through the
stock OpenROAD flow:

    signoff sim signoff/escalo.toml model --corner tt
    make flow

Draw the core (the OTA and the demodulator) into `build/gds/`, and picture both cells in `doc/`:

    make layout
    make views

Run the tests: the measurement tests in pytest, then `signoff run` on every configuration in
`signoff/`. This is the command that CI runs, and `.ci/run` prints its CPU time beside its wall
time.

    make test

Run each block's shortest bench at the corner crossings outside CI, which rewrites
`doc/crossings.md`, and the linear range for a differential DC input at the three corners:

    make crossings
    make dcrange

Run the servo's acquisition of a 300 mV electrode offset in FAST on transistors at tt (about an hour
of CPU), outside CI:

    make acquire

After `make test`, write the datasheet's performance table, its plots and `doc/runtime.md` from
that run, naming it:

    make datasheet LABEL="the sign-off run of commit abc1234"

scipy, named for the measurements, is not used, because numpy's least squares serves every fit.

## Layout of the repository

| path | content |
|---|---|
| `ip/` | one SPICE subcircuit a block: `front`, `ota`, `demod`, `buffer`, `drivers`, `servo`, and the top level `escalo` |
| `layout/` | `core.py`, the klayout.db script that draws the OTA and the demodulator |
| `rtl/` | the sequencer (`seq.sv`), its d_cosim wrapper and its testbench |
| `model/` | the real-number model of the channel (`escalo.sv`) and its testbench |
| `flow/` | the sequencer's OpenROAD flow configuration, constraints and timing script |
| `benches/` | ngspice decks and their post-processing, one a bench |
| `escalo/` | measurement code: raw-file reader, sine fits, offset, settling and noise folding |
| `tests/` | pytest tests of the measurement code; `tests/cases/` holds the decks they run, `tests/faults/` the planted faults |
| `signoff/` | the channel's configuration with the specification's limits, the drawn blocks' own configurations (`ota`, `demod`) and the pending list |
| `crossings/` | the configuration of the corner crossings, run outside CI |
| `datasheet/` | the configurations of the datasheet's linear-range and servo-acquisition runs, outside CI |
| `doc/` | datasheet, design review, failure notes, run times, and the scripts of their tables and plots |
