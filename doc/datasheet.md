# Escalo datasheet

Escalo is a chopper-stabilised, capacitively coupled biopotential amplifier channel on SKY130. Its
demodulator is a discrete-time parametric amplifier: nfet_01v8 varactors track the OTA output,
hold it and boost it, which adds about 6 dB of gain while demodulating. The OTA and the
demodulator are drawn, and every figure on this page comes from ngspice runs in which those two
blocks are their Magic extraction (capacitance only) and the front end, the followers and the
switch drivers are schematics with the kit's devices, junction areas and estimated wire loads.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | differential input, chopped ahead of 10 pF MIM capacitors, common mode near VDD/2 |
| OUTP, OUTN | output | differential output, each side drives 10 pF |
| IBIAS | bias | 100 nA drawn out of the pin by the bench, so it comes from VDD |
| CLK | input | 160 kHz clock, divided by 32 into the 5 kHz chopper |
| RST_N | input | active-low reset, synchronised on chip |
| RANGE | input | 1 selects the high range (100 fF feedback), 0 the low range (400 fF) |

## Operation

After RST_N is released, the sequencer holds the channel in reset for two chop periods. During
reset the feedback capacitors are shorted and all four chopper switches are closed, so the input
capacitors charge to the inputs' common mode and store no differential sample. In the first of the
two periods a weak switch also pulls each summing node toward vcm (PULL), which brings the OTA out
of the high common mode that the supply ramp can leave. The pull opens one period before the reset
ends, so the OTA settles with its feedback capacitors shorted alone and no common-mode step is stored.
The chopper reconnects one clock after reset ends. A change of RANGE is applied at the start of a
chop period and runs the reset for one chop period without the pull, and the output settles within
2 ms.

| signal | bank A high for count | note |
|---|---|---|
| PH1 | 0..15 | PH2 is 16..31, with about 1 ns of dead time from the drivers |
| TRK_A | 3..14 | starts 18.75 us after the chopper edge |
| BST_A | 16..31 | varactor source and drain to VDD |
| RD_A | 17..30 | opens one clock before the boost falls |

Bank B is the same, shifted by 16 counts. The reset signals are counted in clocks from the rise of
RST_N, including its two-flop synchroniser.

| signal | high for | note |
|---|---|---|
| RST | 66 clocks | feedback capacitors shorted, chopper shut until one clock later |
| PULL | 34 clocks | power-on reset only, not a range change |

## Performance

The table below gives every row of the specification and of the project's own configuration at
the three corners: tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C, high R and C) and fast_hot (ff,
1.98 V, 70 C, low R and C). The noise row is an estimate from `.noise` of the tracking channel,
folded by the track-and-hold transfer with the varactors' kT/C, because ngspice has no periodic
noise analysis. Mismatch rows run ten (offset) or five (cmrr) fixed-seed samples at tt.

The supply power covers the bias reference, the OTA, the followers and the switch drivers. The
sequencer's flip-flops run in Icarus through d_cosim, so their own supply current is not in the
figure.

The table is written by `doc/datasheet.py` into `doc/performance.md`, from the values of the
sign-off run of commit 1c5a23d on a clean clone (2026-12-23). Its last column gives the label
that signoff puts on each figure: "layout" for the drawn blocks' own configurations, which
simulate the extracted cell alone, and "schematic" for the channel's rows, because the front end,
the followers and the drivers are still schematics there, while the OTA and the demodulator are
extracted. In short, the high range gives 45.31 to 45.72 dB and the low range 33.38 to 33.89 dB,
with an 11.83 to 11.93 dB step, noise of 89 to 128 nV/rtHz, offset of 12.4 uV at most, 0.70 mV
of zero-input ripple at most under mismatch and 4.27 uW at tt. The OTA's DC gain stays at 76.2 dB
at fast_hot, under the project's 80 dB row. The corner crossings are in `doc/crossings.md`.

## Output

![High-range output for 1 mV at 100 Hz, tt, extracted core](channel_tt.png)

## Layout of the core

The OTA and the demodulator are drawn by `layout/core.py` (`make layout`) and simulated from
Magic's extraction, capacitance only, in every bench of the channel. The other blocks are still
schematics. Both cells are DRC clean in the kit's KLayout deck and in Magic, and match their
schematics in netgen.

| cell | size | content |
|---|---|---|
| ota | 104.5 x 110.8 um | both input pairs in common centroid (ABBA, two rows crossed, a dummy at each row end), the PMOS tail copies above and below the PMOS pair, the NMOS tail copies around the NMOS pair, the bias and CMFB devices in their own ring under the three MIMs |
| demod | 79.8 x 67.7 um | the 16 varactor fingers in a 4 x 4 common centroid of the four units under the four Cgp MIMs, the level-shift MIMs beside them, the 16 switches in one band facing the OTA outputs |

![OTA](layout_ota.png)

![Demodulator](layout_demod.png)
