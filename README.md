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
ranges (40 dB and 28 dB of capacitive gain). In the low range 6 pF is switched across the OTA
outputs, so both ranges track with one bandwidth and fold the same share of the OTA's noise.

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
their Magic extraction, capacitance only, with the front end, the followers, the DC servo and the
drivers as schematics. The figures below come from the sign-off run of commit bae96d5 on a clean
clone (2026-12-25) and are the worst over the corners tt (1.8 V, 27 C), slow_cold (ss, 1.62 V,
0 C) and fast_hot (ff, 1.98 V, 70 C) unless a row says otherwise. All corners of every row are in
`doc/performance.md`, and the datasheet is `doc/datasheet.md`.

| figure | limit | result | where |
|---|---|---|---|
| high-range gain, 1 mV at 100 Hz | 43 to 49 dB | 46.04 to 46.51 dB | slow_cold, fast_hot |
| range step | 11.3 to 12.7 dB | 11.92 to 12.05 dB | fast_hot, slow_cold |
| gain at 150 Hz minus 100 Hz, both ranges | within 3 dB | -0.12 dB at most | fast_hot |
| model, gain at 0.5 Hz minus 100 Hz, high range (the servo's corner) | within 3 dB | -1.41 dB | fast_hot |
| model, high-range gain from the block simulations (project row) | 43 to 49 dB | 46.03 to 46.56 dB | slow_cold, fast_hot |
| input-referred noise at 100 Hz, each range, the servo included (estimate from .noise with folding) | 200 nV/rtHz | high 171.7, low 175.8 nV/rtHz | fast_hot |
| offset, 10 mismatch samples, SETTLE held after power-up | 100 uV | 7.4 uV | tt |
| supply power, channel with the servo (transistors) | 7 uW | 5.17 uW | tt |
| sequencer power at 160 kHz (flow's estimate, project row) | 1.8 uW | 0.25 uW | tt Liberty |
| phase margin, differential loop, both ranges | 55 deg | 90.4 deg | tt |
| phase margin, CMFB loop | 55 deg | 62.0 deg | fast_hot |
| phase margin, CMFB loop, drawn OTA alone | 55 deg | 64.1 deg | fast_hot |
| demodulator boost, drawn demodulator | 5 to 8 dB | 6.17 to 6.84 dB | slow_cold, fast_hot |
| demodulator node in overload, at 1.98 V | 1.98 V | 1.24 V | slow_cold |
| SINAD, 1 mV at 100 Hz, high range | 30 dB | 48.66 dB | fast_hot |
| SINAD from supply ramp and reset | 30 dB | 53.06 dB | fast_hot |
| start-up settling | 1000 us | 366 us | fast_hot |
| sequencer flow: routing violations | 0 | 0 | |
| sequencer flow: setup and hold slack, 5% derate | 0 ns | 0.127 ns (hold) | fast Liberty |
| servo, held offset in normal mode, 10 mismatch samples (project row) | 100 uV | 99.2 uV | tt |
| servo, leakage term at the output (project row) | 10 mV | 0.15 mV | tt |
| servo, FAST loop's crossover and margin (model, project rows) | 500 Hz, 45 deg | 321 Hz, 67.6 deg | tt, fast_hot |
| servo, high-pass corner, high range (model, project row) | 0.5 Hz | 0.33 Hz | fast_hot |
| servo with 300 mV held: gain change, SINAD, settling (project rows) | 0.5 dB, 30 dB, 3 ms | -2.7 dB, 18.8 dB, 7.7 ms, missed | slow_cold, fast_hot |
| servo outputs' room to the rails with 300 mV held (project row) | 100 mV | 212 mV | fast_hot |
| CMRR at 50 Hz, 5 mismatch samples (stretch) | 70 dB | 81.7 dB | tt |
| 5 kHz ripple (stretch) | 1 mV | 0.059 mV | fast_hot |
| 5 kHz ripple with zero input, 10 mismatch samples (stretch) | 1 mV | 0.56 mV | tt |
| model against transistors, high-range gain (stretch) | 1 dB | 0.052 dB | fast_hot |
| OTA DC gain (project row) | 80 dB | 76.1 dB, missed | fast_hot |

Both drawn cells have zero DRC errors and an LVS match (`signoff/ota.toml` and `signoff/demod.toml`
end SIGNOFF PASS), and the five planted faults are caught: three in circuits (the CMFB's sense
polarity, the high-range feedback unit drawn at 200 fF, the servo taking its inputs from the
opposite outputs), one in the layout (a varactor on the other bank's boost line) and one in the
logic (a track window on the chopper edge). The channel's verdict is SIGNOFF OPEN. The open items
in `signoff/pending` are the OTA's DC gain at fast_hot (after three attempts recorded in
`doc/failures.md`), the servo's gain, SINAD and settling with 300 mV of electrode offset (after four
designs recorded there, because each chopper edge takes about 3 pC from a servo that must also be
quiet), and the impedance-boosting loop, which is not built. The noise figure is an estimate,
because ngspice has no periodic noise analysis. The channel's supply power leaves out the
sequencer, which runs in Icarus, and the flow's estimate of 0.25 uW brings the total to 5.42 uW.

The DC servo holds the output at its own small offset in normal mode, with a high-pass corner under
0.5 Hz at every corner, and its fast-settle mode takes up a 300 mV step in about 25 ms in the
model and 55 ms on transistors at tt (`make acquire`, outside CI). Hold SETTLE for 2 ms after
power-up, and for 100 ms after an electrode offset step; the datasheet gives the reasons.
In that run `make test` took 22,559 CPU-s (6,400 s with at most four simulations at once on 8 cores),
over its budget of 9,000 CPU-s, on a host that ran the same channel record about two times slower
than on 2026-12-23. `doc/runtime.md` gives the records that were shortened for it and an estimate
of about 8,350 CPU-s on an idle machine, which no run here has measured.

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
