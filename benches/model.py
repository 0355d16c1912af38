"""Real-number channel model, its block simulations and one transistor run."""
import argparse
import os
import resource
import subprocess
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, ROOT)
sys.path.insert(0, BENCHES)

import noise as noise_bench  # noqa: E402
import servo as servo_bench  # noqa: E402
from escalo import edges, rawfile, settle, sine, spice  # noqa: E402

# bench clock of 160 kHz, which the sequencer divides by 32
CLOCK_PERIOD = 6.25e-6
FCHOP = 1 / (32 * CLOCK_PERIOD)

# Sequencer pins with their bench sources, and its phase bits, each least significant first as
# rtl/seq_cosim.sv packs them. The bridges of the demodulator's run are written from these two.
SEQUENCER_PINS = {
    "clk": "pulse(0 {vdd} 12u 5n 5n 3.12u 6.25u)",
    "rst_n": "pwl(0 0 20u 0 20.005u {vdd})",
    "range": "pwl(0 0 10u {vdd})",
    "settle": "0",
}
SEQUENCER_PHASES = ("chop", "shut", "trka", "trkb", "bsta", "bstb", "rda", "rdb", "rst", "rng", "pull", "fast")

# tones of the sweep, 1 mV peak differential
TONES = (0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0, 150.0, 200.0, 500.0, 1000.0, 2000.0)
AMPLITUDE = 1e-3
GAIN_TONE = 100.0
FLAT_TONE = 0.5

# Each model record settles for two periods and at least 2 ms (16 follower time constants), then
# logs one whole period with at least 2000 points, and never more than 16 points a held sample. Two
# periods let the servo's start from zero die away at 0.5 Hz where its corner is highest.
SETTLE = 2e-3
SETTLE_PERIODS = 2
LEAST_POINTS = 2000
MOST_POINTS_PER_HOLD = 16

# one fixed mismatch sample of the OTA for the offset term
MISMATCH_SEED = 1

# the model's noise run and the band where its input-referred density is read
NOISE_SEED = 1
NOISE_RECORD = 1.0
NOISE_SEGMENT = 0.1
NOISE_BAND = (20.0, 200.0)

# the transistor run: the fit starts 1 ms in, after the reset, and holds half a period of the tone
# Half a period keeps the run to 6 ms. On one 11 ms run at tt it read 45.569 dB against 45.556 dB
# over the whole period, far inside the 1 dB that the agreement allows.
TRANSISTOR_FIT_START = 1e-3

# the tracked level of the demodulator run, per side, and the run's length
# The sequencer leaves its reset 31 us in, bank A's third read closes at 624.5 us with its levels
# settled, and the chopper bit's next rise at 630.75 us gives the period.
TRACK_SWING = 0.05
DEMOD_STOP = 650e-6

# lowest point of the .ac sweep, where the OTA's gain and the pseudo-resistor are read
SWEEP_START = 0.5

# half the drive of the servo's pseudo-resistor chain at each point: the slope at 0 V from +-2 mV and
# +-4 mV across the chain, and the current at 0.3 V; each is read after 40 s and 80 s, which must
# agree within 2%
# The elements carry 1e-17 A at 0.15 V each at slow_cold, where the simulator gives four like
# elements 1.41 to 1.83e-17 A, so their currents may spread by 40% and their mean is taken.
CHAIN_SLOPE_HALVES = (1e-3, 2e-3)
CHAIN_LARGE = 0.3
CHAIN_READS = (40.0, 79.9)
CHAIN_STOP = 80.0
CHAIN_SETTLED = 0.02
CHAIN_SPREAD = 0.4

# the FAST run: clear, FAST, then the output difference reversed between a track window's end and the
# next transfer; vsp - vsn is read 10 us into each chop period, where no switch moves, over five
# periods of each sign
FAST_CLEAR_END = 200e-6
FAST_START = 300e-6
FAST_INPUT = 20e-3
FAST_REVERSE = 1.5e-3
FAST_READS = ((0.41e-3, 1.41e-3), (1.61e-3, 2.61e-3))
FAST_STOP = 2.65e-3

# the OTA's clamp with this differential input, and the input where it must already be near it
CLAMP_INPUT = 0.3
CLAMP_CHECK = 0.2

# recovery records: a 300 mV differential DC step in the high range, the output's 250 mV linear range
# and 1% of it as the band, its means taken over one chop period
# The model's integrator has no offset, so the output's mean recovers to zero.
RECOVERY_STEP = 0.3
RECOVERY_STEP_TIME = 5e-3
LINEAR_RANGE = 0.25
RECOVERY_BAND = 0.01 * LINEAR_RANGE
NORMAL_RECORD = 10.0

# plausible range of every parameter of the model
PLAUSIBLE = {
    "a_0": (1e3, 1e6),
    "c_in": (5e-12, 20e-12),
    "c_fb_hi": (30e-15, 1e-12),
    "c_fb_lo": (100e-15, 3e-12),
    "c_p_hi": (10e-15, 10e-12),
    "c_p_lo": (10e-15, 10e-12),
    "r_ps": (1e9, 1e18),
    "g_b": (1.0, 4.0),
    "k_rd": (0.8, 1.05),
    "g_follower": (0.5, 1.05),
    "f_lp": (100.0, 20e3),
    "v_n_hi": (10e-9, 1e-6),
    "v_n_lo": (10e-9, 2e-6),
    "v_os": (-20e-3, 20e-3),
    "c_s": (1.5e-12, 6e-12),
    "c_int": (5e-12, 20e-12),
    "r_in": (1e11, 1e17),
    "i_sat": (1e-18, 1e-11),
    "g_f": (0.1e-9, 1e-9),
    "y_clip": (0.2, 3.0),
}
PLAUSIBLE_GAIN_DB = (20.0, 60.0)

DEMOD_DECK = """Escalo model parameters: demodulator boost and read sharing, {sign} tracked level
.include {header}
.include {netlist}

* 10 us supply ramp from zero, so the drivers' non-overlap latches start from a defined state
vsupply vdd 0 pwl(0 0 10u {vdd})
ibias ibias 0 100n

* OTA in unity feedback for vcm and the followers' bias
xota onn0 onp0 onp0 onn0 onp0 onn0 vcm vbn ibias vdd 0 ota

* tracked levels vcm +- swing, swapped by the sequencer's chopper bit as the OTA output is for a DC input
etrackp trackp vcm d_chop 0 {{2*{swing}/{vdd}}}
vshiftp otap trackp dc {{-{swing}}}
etrackn trackn vcm d_chop 0 {{-2*{swing}/{vdd}}}
vshiftn otan trackn dc {swing}
routp otap onp 1meg
routn otan onn 1meg

* demodulator and buffers
xdemod onp onn dp dn trka trkab trkb trkbb rda rdab rdb rdbb bsta bstb vdd 0 demod
xbufp dp outp vbn vdd 0 buffer
xbufn dn outn vbn vdd 0 buffer
cloadp outp 0 10p
cloadn outn 0 10p

* sequencer in Icarus through d_cosim, and the switch drivers, as in the channel's top level
{sequencer}
.save v(dp) v(dn) v(xdemod.held_ap) v(xdemod.held_an) v(d_chop) v(trka) v(bsta) v(rda)

* KLU and a charge floor of 0.1 fC, as in the channel bench, for the driver cells' femtofarad
* nodes. At tt they left G_b unchanged and k_rd within 1e-4, at under half the CPU time.
.options klu chgtol=1e-13

.control
set num_threads=1
tran 1u {stop} uic
write model_demod_{sign}.raw v(dp) v(dn) v(xdemod.held_ap) v(xdemod.held_an) v(d_chop) v(trka) v(bsta) v(rda)
.endc
.end
"""

BRIDGE_MODELS = """.model seq_logic d_cosim simulation="ivlng" sim_args=["seq_cosim.vvp"] delay=1n
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.5n fall_delay=0.5n
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=3n t_fall=3n
"""

BLOCKS_DECK = """Escalo model parameters: front end, OTA and follower
.include {header}
.include {netlist}

vdd vdd 0 {vdd}
ibias ibias 0 100n

* differential input through 10 kOhm per side
vmid mid 0 {half}
vdiff inps mid dc 0 ac 1
rinp inps inp 10k
rinn mid inn 10k

* chopper static in PH1, range set by the control script, bank A tracking
{tracking_channel}
* probes of the input capacitor, both feedback networks, C_s and C_int, held at a copy of vcm
ecopy vcmcopy 0 vcm 0 1
vcin_top cin_top vcmcopy dc 0 ac 1
vcin_bot cin_bot vcmcopy dc 0
xcin cin_top cin_bot 0 mim100
vhigh high 0 {vdd}
vlow low 0 0
vfbh_on fbh_on vcmcopy dc 0 ac 1
vfbh_sn fbh_sn vcmcopy dc 0
xfbh fbh_sn fbh_on high low vdd vdd vcmcopy vdd 0 feedback
vfbl_on fbl_on vcmcopy dc 0 ac 1
vfbl_sn fbl_sn vcmcopy dc 0
xfbl fbl_sn fbl_on low high vdd vdd vcmcopy vdd 0 feedback
vcs_top cs_top vcmcopy dc 0 ac 1
vcs_bot cs_bot vcmcopy dc 0
xcs cs_top cs_bot 0 mim30
vcint_top cint_top vcmcopy dc 0 ac 1
vcint_bot cint_bot vcmcopy dc 0
xcint cint_top cint_bot 0 servo_mim

* follower into 10 pF at the held level of the demodulator run
vbuf_in buf_in 0 dc {buffer_level} ac 1
xbuf buf_in buf_out vbn vdd 0 buffer
cbuf buf_out 0 10p

.control
set num_threads=1

* high range: a sweep, then the chopping frequency alone
ac dec 20 {first_freq} 100k
let ota_gain = (v(onp) - v(onn))/(v(snp) - v(snn))
let fbh_admittance = i(vfbh_sn)/(v(fbh_on) - v(fbh_sn))
let follower = v(buf_out)/v(buf_in)
write model_ac_sweep.raw ota_gain fbh_admittance follower
ac lin 1 {fchop} {fchop}
let vo = v(onp) - v(onn)
let vs = v(snp) - v(snn)
let vp = v(xfront.platep) - v(xfront.platen)
let cin_admittance = i(vcin_bot)/(v(cin_top) - v(cin_bot))
let fbh_admittance = i(vfbh_sn)/(v(fbh_on) - v(fbh_sn))
let fbl_admittance = i(vfbl_sn)/(v(fbl_on) - v(fbl_sn))
let cs_admittance = i(vcs_bot)/(v(cs_top) - v(cs_bot))
let cint_admittance = i(vcint_bot)/(v(cint_top) - v(cint_bot))
write model_ac_high.raw vo vs vp cin_admittance fbh_admittance fbl_admittance cs_admittance cint_admittance

* low range at the chopping frequency
alter vrng dc = 0
alter vrngb dc = {vdd}
ac lin 1 {fchop} {fchop}
let vo = v(onp) - v(onn)
let vs = v(snp) - v(snn)
let vp = v(xfront.platep) - v(xfront.platen)
write model_ac_low.raw vo vs vp
.endc
.end
"""

OFFSET_DECK = """Escalo model parameters: OTA offset of one mismatch sample
.include {header}
.include {netlist}

vdd vdd 0 {vdd}
ibias ibias 0 100n

* unity feedback, as the reset leaves the OTA
xota onn onp onp onn onp onn vcm vbn ibias vdd 0 ota

.control
set num_threads=1
op
let vos = v(onp) - v(onn)
print vos
.endc
.end
"""

CHAIN_DECK = """Escalo model parameters: servo input pseudo-resistor chain
.include {header}
.include {netlist}

* ngspice puts gmin across every junction, 1e-12 S by default. Even 1e-15 S carries two thirds of the
* chain's small-signal current at slow_cold and 18% of its current at 0.3 V at tt, so gmin is 1e-18 S
* here; from 1e-17 S it moves the slope by 1% at slow_cold.
.options gmin=1e-18

* Each chain is two elements, as one side of the servo's input, driven symmetrically about ground and
* held until the floating wells settle. The middle node is held at ground, its level by symmetry,
* because between two saturated elements it has no defined level: left free, it had not settled
* after 80 s at slow_cold. .dc and .op are not used, as they left the wells and the middle node on
* false solutions (at tt the middle at 29% of the drive where it must sit at half, at slow_cold
* picoamperes at 0.3 V).
{chains}
.control
set num_threads=1
tran 10m {stop} 0 50m
{reads}.endc
.end
"""

FAST_DECK = """Escalo model parameters: servo in FAST
.include {header}
.include {netlist}

vdd vdd 0 pwl(0 0 10u {vdd})
ibias ibias 0 100n

* OTA for vcm and the bias lines only
xota vcm vcm ota_p ota_n ota_p ota_n vcm vbn ibias vdd 0 ota

* channel outputs at the followers' level, their difference reversed once, through 10 kOhm into 10 pF
voutp outp_source 0 pwl(0 {high} {reverse} {high} {reverse_edge} {low})
voutn outn_source 0 pwl(0 {low} {reverse} {low} {reverse_edge} {high})
routp outp_source outp 10k
routn outn_source outn 10k
cloadp outp 0 10p
cloadn outn 0 10p

* power-on clear, then FAST
vpull pull 0 pwl(0 {vdd} {clear_end} {vdd} {clear_edge} 0)
epullb pullb 0 vdd pull 1
vfast fast 0 pwl(0 0 {fast_start} 0 {fast_edge} {vdd})
efastb fastb 0 vdd fast 1
bjoinb joinb 0 v = (v(fast) > {half} || v(pull) > {half}) ? 0 : v(vdd)

* track windows of the two banks, clocks 3 to 14 and 19 to 30 of a 200 us period, 5 ns edges
vtrka trka 0 pulse(0 {vdd} 18.75u 5n 5n 74.995u 200u)
vtrkb trkb 0 pulse(0 {vdd} 118.75u 5n 5n 74.995u 200u)
etrkab trkab 0 vdd trka 1
etrkbb trkbb 0 vdd trkb 1
xservo outp outn vsp vsn joinb fastb pull pullb trka trkab trkb trkbb vcm vbn ibias vdd 0 servo

* C_s from each output to a summing node, which the OTA holds at AC ground
xcsp 0 vsp 0 mim30
xcsn 0 vsn 0 mim30

.save v(vsp) v(vsn)

.control
set num_threads=1
tran 1u {stop} uic
write model_fast.raw v(vsp) v(vsn)
.endc
.end
"""

CLAMP_DECK = """Escalo model parameters: OTA output clamp
.include {header}
.include {netlist}

vdd vdd 0 {vdd}
ibias ibias 0 100n

* differential input about the OTA's own vcm, common-mode loop closed on its outputs
vdiff diff 0 dc 0
einp snp vcm diff 0 0.5
einn snn vcm diff 0 -0.5
xota snp snn onp onn onp onn vcm vbn ibias vdd 0 ota

.control
set num_threads=1
foreach input {inputs}
  alter vdiff dc = $input
  op
  let vo = v(onp) - v(onn)
  echo "clamp $input $&vo"
end
.endc
.end
"""

CHANNEL_DECK = """Escalo channel at 100 Hz, high range, for the model's agreement
.include {header}
.include {netlist}
.include {root}/ip/escalo.spice

* 10 us supply ramp from zero, so no node starts where a floating operating point left it
vdd vdd 0 pwl(0 0 10u {vdd})
ibias ibias 0 100n

* 1 mV peak differential at VDD/2 through 10 kOhm per side
vmid mid 0 {half}
btone tone 0 v = {half_amplitude}*sin(2*pi*{tone}*time)
einp inps mid tone 0 1
einn inns mid tone 0 -1
rinp inps inp 10k
rinn inns inn 10k

* 160 kHz clock with 5 ns edges, reset released after 60 us, high range, SETTLE low
vclk clk 0 pulse(0 {vdd} 12u 5n 5n 3.12u 6.25u)
vrstn rst_n 0 pwl(0 0 60u 0 60.005u {vdd})
vrange range 0 pwl(0 0 10u {vdd})
vsettle settle 0 0

xdut vdd 0 inp inn outp outn ibias clk rst_n range settle escalo
cloadp outp 0 10p
cloadn outn 0 10p

.save v(inp) v(inn) v(outp) v(outn)

* step control as in the channel bench
.options klu chgtol=1e-13

.control
set num_threads=1
tran 1u {stop} uic
write model_channel.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
"""


def fail(message):
    raise SystemExit(f"model: {message}")


def cpu_seconds():
    """CPU time of this process and its finished children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def plausible(name, value, low, high):
    if not (np.isfinite(value) and low <= value <= high):
        fail(f"{name} = {value:g} is outside its plausible range {low:g} to {high:g}")
    return value


def simulate(folder, name, text, what):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    print(f"model: ngspice on {what}", flush=True)
    return spice.run(deck, folder, what, "model")


def read_raw(folder, name):
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        fail(f"ngspice wrote no {name}")
    return rawfile.read(path)


def subckt_ports(netlist, name):
    """Port names of one subcircuit of a netlist, continuation lines joined."""
    with open(netlist) as handle:
        lines = handle.read().splitlines()
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            ports = fields[2:]
            for follow in lines[number + 1:]:
                if not follow.startswith("+"):
                    break
                ports += follow[1:].split()
            return [port.lower() for port in ports]
    fail(f"{netlist} has no subcircuit {name}")


def sequencer(netlist):
    """Pin sources, switch drivers and the sequencer's bridges, from SEQUENCER_PINS and _PHASES."""
    pins = list(SEQUENCER_PINS)
    inputs = [f"{pin}_i" for pin in pins]
    bits = [f"d_{phase}" for phase in SEQUENCER_PHASES]
    ports = subckt_ports(netlist, "drivers")
    missing = [net for net in pins + inputs + bits + ["vdd", "vss"] if net not in ports]
    if missing:
        fail(f"the drivers have no port {', '.join(missing)}, so the sequencer's pins or phases differ")

    # d_cosim maps the first node of a list to the top bit of the vector
    logic_in = [f"seq_{pin}" for pin in pins]
    logic_out = [f"seq_{phase}" for phase in SEQUENCER_PHASES]
    lines = [f"v{pin} {pin} 0 {source}" for pin, source in SEQUENCER_PINS.items()]
    lines += ["xdrivers " + " ".join("0" if port == "vss" else port for port in ports) + " drivers",
              BRIDGE_MODELS.rstrip("\n"),
              f"aseq_in [{' '.join(inputs)}] [{' '.join(logic_in)}] seq_adc",
              f"aseq [{' '.join(logic_in[::-1])}] [{' '.join(logic_out[::-1])}] seq_logic",
              f"aseq_out [{' '.join(logic_out)}] [{' '.join(bits)}] seq_dac"]
    return "\n".join(lines)


def link_sequencer(folder):
    """Link the compiled sequencer into the run folder, where d_cosim loads it."""
    logic = os.path.join(ROOT, "build", "rtl", "seq_cosim.vvp")
    if not os.path.exists(logic):
        fail(f"{logic} is missing (make rtl)")
    link = os.path.join(folder, "seq_cosim.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(logic, link)


def bank_a_cycle(plot, vdd):
    """Edges of bank A's last whole cycle: PH1's start, track end, read opening and read closing.

    The reset holds ph1 high with ph2 while it shuts the chopper, so PH1's start is read from the
    sequencer's chopper bit, a few gate delays ahead of ph1.
    """
    t = plot.scale

    def edges_of(node, rising):
        return edges.crossings(t, plot[f"v({node})"], vdd / 2, rising)

    starts = edges_of("d_chop", True)
    read_close = edges_of("rda", False)[-1]
    read_open = edges.last_before(edges_of("rda", True), read_close)
    track_end = edges.last_before(edges_of("trka", False), read_open)
    boost = edges.last_before(edges_of("bsta", True), read_open)
    start = edges.last_before(starts, track_end)
    if not track_end < boost < read_open:
        fail(f"bank A boosts at {boost:g} s, outside its hold from {track_end:g} to {read_open:g} s")

    # the sequencer divides the bench clock by 32
    period = edges.first_after(starts, start) - start
    if abs(period * FCHOP - 1) > 0.01:
        fail(f"the chopper bit rises {period:g} s apart, not {1 / FCHOP:g} s")
    return start, track_end, read_open, read_close


def demodulator(folder, env):
    """Boost G_b and read sharing k_rd, each a slope between runs at +swing and -swing, and the
    sequencer's track end and read delay as the run drove them."""
    vdd = float(env["SIGNOFF_VDD"])
    link_sequencer(folder)
    logic = sequencer(env["SIGNOFF_NETLIST"])

    # Each sign is its own ngspice run, because d_cosim loads the sequencer once a process.
    levels = {}
    cycles = {}
    for sign, swing in (("pos", TRACK_SWING), ("neg", -TRACK_SWING)):
        simulate(folder, f"model_demod_{sign}", DEMOD_DECK.format(
            header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], vdd=vdd, swing=swing, sign=sign,
            sequencer=logic, stop=f"{1e6 * DEMOD_STOP:g}u"), f"the demodulator at {1e3 * swing:+g} mV")
        plot = read_raw(folder, f"model_demod_{sign}.raw")
        t = plot.scale
        start, track_end, read_open, read_close = cycles[sign] = bank_a_cycle(plot, vdd)

        # levels half a clock before the track window ends, the read opens and the read closes
        def level(node, at):
            return np.interp(at, t, plot[f"v({node}p)"]), np.interp(at, t, plot[f"v({node}n)"])

        margin = CLOCK_PERIOD / 2
        levels[sign] = {"tracked": level("xdemod.held_a", track_end - margin),
                        "held": level("xdemod.held_a", read_open - margin),
                        "read": level("d", read_close - margin)}
        tracked, held, read = (np.subtract(*levels[sign][name]) for name in ("tracked", "held", "read"))
        print(f"model: tracked {1e3 * tracked:.3f} mV, held {1e3 * held:.3f} mV, read {1e3 * read:.3f} mV",
              flush=True)

    # both runs must see one sequencer timing
    if np.max(np.abs(np.subtract(cycles["pos"], cycles["neg"]))) > 10e-9:
        fail(f"the two demodulator runs disagree on bank A's edges: {cycles['pos']} and {cycles['neg']}")
    start, track_end, read_open, _ = cycles["pos"]
    timing = {"t_track_end": track_end - start, "t_read": read_open - track_end}

    def change(name):
        return np.subtract(*levels["pos"][name]) - np.subtract(*levels["neg"][name])

    if not change("tracked") > 0:
        fail("the tracked level does not follow the sign of the swing")
    boost = change("held") / change("tracked")
    sharing = change("read") / change("held")

    # common mode of the read level, where the follower works
    common = np.mean(levels["pos"]["read"])
    plausible("read common mode", common, 0.3, vdd)
    print(f"model: read level {common:.3f} V", flush=True)
    return boost, sharing, common, timing


def blocks(folder, env, buffer_level):
    """Front end, OTA and follower from .ac runs in both ranges."""
    vdd = float(env["SIGNOFF_VDD"])
    simulate(folder, "model_blocks", BLOCKS_DECK.format(
        header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], vdd=vdd, half=vdd / 2,
        tracking_channel=noise_bench.TRACKING_CHANNEL.format(vdd=vdd, rng=vdd, rngb=0), buffer_level=buffer_level,
        first_freq=SWEEP_START, fchop=FCHOP), "the front end, OTA and follower")
    sweep = read_raw(folder, "model_ac_sweep.raw")
    high = read_raw(folder, "model_ac_high.raw")
    low = read_raw(folder, "model_ac_low.raw")
    freq = sweep.scale
    for plot in (high, low):
        if len(plot) != 1 or abs(plot.scale[0] / FCHOP - 1) > 1e-9:
            fail(f"the .ac run at {FCHOP:g} Hz has {len(plot)} points from {plot.scale[0]:g} Hz")
    omega = 2 * np.pi * FCHOP

    # OTA DC gain, which must be flat at the sweep's lowest point
    gain = sweep["ota_gain"][0]
    if abs(np.angle(gain, deg=True)) > 2:
        fail(f"OTA gain is {np.angle(gain, deg=True):.2f} degrees at {freq[0]:g} Hz, not flat")
    values = {"a_0": abs(gain)}

    # capacitances at the chopping frequency, where the loop carries the signal
    values["c_in"] = high["cin_admittance"][0].imag / omega
    values["c_fb_hi"] = high["fbh_admittance"][0].imag / omega
    values["c_fb_lo"] = high["fbl_admittance"][0].imag / omega
    values["c_s"] = high["cs_admittance"][0].imag / omega
    values["c_int"] = high["cint_admittance"][0].imag / omega

    # pseudo-resistor, the conductance from output to summing node at the sweep's lowest point
    conductance = sweep["fbh_admittance"][0].real
    if not conductance > 0:
        fail(f"feedback conductance {conductance:g} S is not positive")
    values["r_ps"] = 1 / conductance

    # summing-node capacitance from the charge at the summing node:
    # C_in (vp - vs) = C_fb (vo + vs) + C_p vs + G (vo + vs) / (j omega)
    for name, plot, c_fb in (("c_p_hi", high, values["c_fb_hi"]), ("c_p_lo", low, values["c_fb_lo"])):
        vo, vs, vp = plot["vo"][0], plot["vs"][0], plot["vp"][0]
        rest = values["c_in"] * (vp - vs) - c_fb * (vo + vs) - conductance * (vo + vs) / (1j * omega)
        values[name] = (rest / vs).real

    # follower gain and its pole into 10 pF
    response = np.abs(sweep["follower"])
    values["g_follower"] = response[0]
    below = np.nonzero(response < response[0] / np.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        fail("the follower has no -3 dB point in the sweep")
    upper = below[0]
    values["f_lp"] = 10 ** np.interp(-10 * np.log10(2), 20 * np.log10(response[[upper, upper - 1]] / response[0]),
                                     np.log10(freq[[upper, upper - 1]]))
    return values


def offset(folder, env):
    """Differential output of the OTA in unity feedback, one fixed-seed mismatch sample."""
    with open(env["SIGNOFF_HEADER"]) as handle:
        lines = handle.read().splitlines()
    switched = [line for line in lines if line.replace(" ", "").lower() == ".parammc_mm_switch=0"]
    if len(switched) != 1:
        fail("the header has no single '.param MC_MM_SWITCH=0' line to turn on")
    header = []
    for line in lines:
        if line in switched:
            header.append(".param MC_MM_SWITCH=1")
        elif not line.lower().startswith(".option seed"):
            header.append(line)
    header.append(f".option seed={MISMATCH_SEED}")
    path = os.path.join(folder, "header_mismatch.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(header) + "\n")

    vdd = float(env["SIGNOFF_VDD"])
    log = simulate(folder, "model_offset", OFFSET_DECK.format(
        header=path, netlist=env["SIGNOFF_NETLIST"], vdd=vdd), f"the OTA offset, mismatch seed {MISMATCH_SEED}")
    values = [line.split("=")[1] for line in log.splitlines() if line.strip().startswith("vos =")]
    if len(values) != 1:
        fail("the OTA offset was not printed")
    return float(values[0])


def printed_lines(log, tag, fields):
    """Values of the lines that begin with tag, each with fields numbers after it."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == tag:
            if len(words) != fields + 1:
                fail(f"unparsed line from ngspice: {line.strip()}")
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError:
                fail(f"unparsed line from ngspice: {line.strip()}")
    return rows


def saturation_current(current, voltage, resistance):
    """I_sat of I_sat tanh(v / (R I_sat)) through (voltage, current), by bisection on a log scale."""
    linear = voltage / resistance
    if not 0 < current < linear:
        fail(f"the chain carries {current:g} A at {voltage:g} V, which no tanh with {resistance:g} Ohm "
             f"at 0 V reaches (at most {linear:g} A)")
    low, high = np.log(current), np.log(current) + np.log(1e6)
    if tanh_current(np.exp(high), voltage, resistance) < current:
        fail(f"the chain's {current:g} A at {voltage:g} V is too near its linear {linear:g} A to give I_sat")
    for _ in range(200):
        middle = (low + high) / 2
        if tanh_current(np.exp(middle), voltage, resistance) < current:
            low = middle
        else:
            high = middle
    return float(np.exp((low + high) / 2))


def tanh_current(saturation, voltage, resistance):
    """The model's pseudo-resistor current."""
    return saturation * np.tanh(voltage / (resistance * saturation))


def chain_elements(netlist):
    """Pseudo-resistor elements on one side of the servo's input, counted in its netlist."""
    with open(netlist) as handle:
        lines = handle.read().lower().splitlines()
    inside, count = False, 0
    for line in lines:
        fields = line.split()
        if fields[:2] == [".subckt", "servo"]:
            inside = True
        elif inside and fields[:1] == [".ends"]:
            break
        elif inside and fields and fields[0].startswith("x") and fields[-1] == "servo_pr":
            count += 1
    if count == 0 or count % 2:
        fail(f"the servo in {netlist} has {count} pseudo-resistor elements, not a whole number a side")
    return count // 2


def chain(folder, env):
    """R_in and I_sat of one side's pseudo-resistor chain, each drive held until it settles.

    Two elements are simulated, their middle held at ground; the servo's chain of n identical
    elements in series has n / 2 times their resistance and the same saturation current.
    """
    halves = [sign * half for half in CHAIN_SLOPE_HALVES + (CHAIN_LARGE / 2,) for sign in (1, -1)]
    chains, reads = [], []
    for number, half in enumerate(halves):
        chains += [f"va{number} a{number} 0 pwl(0 0 1m {half:g})", f"vb{number} b{number} 0 pwl(0 0 1m {-half:g})",
                   f"vm{number} m{number} 0 0",
                   f"x{number}_1 a{number} m{number} 0 servo_pr", f"x{number}_2 m{number} b{number} 0 servo_pr"]
        reads += [f"let into{number} = -i(va{number})",
                  f"let out{number} = i(vb{number})",
                  f"meas tran early{number} find into{number} at={CHAIN_READS[0]:g}",
                  f"meas tran late{number} find into{number} at={CHAIN_READS[1]:g}",
                  f"meas tran second{number} find out{number} at={CHAIN_READS[1]:g}",
                  f'echo "chain {half:g} $&early{number} $&late{number} $&second{number}"']
    log = simulate(folder, "model_chain", CHAIN_DECK.format(
        header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], chains="\n".join(chains),
        reads="".join(line + "\n" for line in reads), stop=f"{CHAIN_STOP:g}"), "the servo's pseudo-resistor chain")
    rows = printed_lines(log, "chain", 4)
    if len(rows) != len(halves) or any(abs(row[0] - half) > 1e-12 for row, half in zip(rows, halves)):
        fail(f"the chain deck printed {len(rows)} of {len(halves)} drives")

    # Each drive must have settled, and its two elements and its mirror must carry one current.
    points = {half: (first + second) / 2 for half, _, first, second in rows}
    for half, early, first, second in rows:
        current = points[half]
        if not abs(first - early) < CHAIN_SETTLED * abs(first):
            fail(f"the chain at {2 * half:+g} V carries {early:g} A at {CHAIN_READS[0]:g} s and {first:g} A at "
                 f"{CHAIN_READS[1]:g} s, so it has not settled")
        if not (abs(first - second) < CHAIN_SPREAD * abs(current)
                and abs(current + points[-half]) < CHAIN_SPREAD * abs(current)):
            fail(f"the chain at {2 * half:+g} V carries {first:g} and {second:g} A in its two elements and "
                 f"{points[-half]:g} A mirrored")

    # small-signal slope at 0 V, which two drives must agree on
    slopes = [(points[half] - points[-half]) / (4 * half) for half in CHAIN_SLOPE_HALVES]
    if abs(slopes[1] / slopes[0] - 1) > CHAIN_SETTLED:
        fail(f"the chain's conductance is {slopes[0]:g} S at +-{4e3 * CHAIN_SLOPE_HALVES[0]:g} mV and "
             f"{slopes[1]:g} S at +-{4e3 * CHAIN_SLOPE_HALVES[1]:g} mV, not linear about 0 V")
    resistance = 1 / slopes[0]
    large = (points[CHAIN_LARGE / 2] - points[-CHAIN_LARGE / 2]) / 2
    print(f"model: two pseudo-resistor elements {resistance:.4g} Ohm at 0 V, {large:.4g} A at {CHAIN_LARGE:g} V",
          flush=True)
    saturation = saturation_current(large, CHAIN_LARGE, resistance)
    elements = chain_elements(env["SIGNOFF_NETLIST"])
    print(f"model: the servo's chain has {elements} elements a side", flush=True)
    return resistance * elements / 2, saturation


def fast_conductance(folder, env, c_int):
    """G_f from the rate of vsp - vsn in FAST for each sign of a small output difference."""
    vdd = float(env["SIGNOFF_VDD"])
    level = servo_bench.OUTPUT_LEVEL
    simulate(folder, "model_fast", FAST_DECK.format(
        header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], vdd=vdd, half=vdd / 2,
        high=level + FAST_INPUT / 2, low=level - FAST_INPUT / 2, reverse=FAST_REVERSE, reverse_edge=FAST_REVERSE + 1e-6,
        clear_end=FAST_CLEAR_END, clear_edge=FAST_CLEAR_END + 5e-9, fast_start=FAST_START,
        fast_edge=FAST_START + 5e-9, stop=FAST_STOP), "the servo in FAST")
    plot = read_raw(folder, "model_fast.raw")
    t = plot.scale
    if t[-1] < FAST_STOP - 1e-6:
        fail(f"the FAST run ends at {1e3 * t[-1]:.3f} ms")
    output = plot["v(vsp)"] - plot["v(vsn)"]

    # one read a chop period, where the staircase of transfers is flat
    rates = []
    for start, stop in FAST_READS:
        reads = np.arange(start, stop + 1e-9, 1 / FCHOP)
        rates.append(np.polyfit(reads, np.interp(reads, t, output), 1)[0])
    conductance = -c_int * (rates[0] - rates[1]) / (2 * FAST_INPUT)
    print(f"model: FAST moves vsp - vsn at {rates[0]:.4g} and {rates[1]:.4g} V/s for {1e3 * FAST_INPUT:+g} and "
          f"{-1e3 * FAST_INPUT:+g} mV at the outputs", flush=True)
    return conductance


def clamp(folder, env):
    """Largest differential output of the OTA, the mean of both signs of a large input."""
    vdd = float(env["SIGNOFF_VDD"])
    inputs = (CLAMP_INPUT, -CLAMP_INPUT, CLAMP_CHECK, -CLAMP_CHECK)
    log = simulate(folder, "model_clamp", CLAMP_DECK.format(
        header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], vdd=vdd,
        inputs=" ".join(f"{value:g}" for value in inputs)), "the OTA's output clamp")
    rows = printed_lines(log, "clamp", 2)
    if len(rows) != len(inputs) or any(abs(row[0] - value) > 1e-12 for row, value in zip(rows, inputs)):
        fail(f"the clamp deck printed {len(rows)} of {len(inputs)} operating points")
    outputs = {row[0]: row[1] for row in rows}
    large = outputs[CLAMP_INPUT], -outputs[-CLAMP_INPUT]
    if min(large) <= 0 or abs(large[0] / large[1] - 1) > 0.05:
        fail(f"the OTA's clamp is {large[0]:g} and {-large[1]:g} V, not one level of both signs")
    for value in (CLAMP_CHECK, -CLAMP_CHECK):
        if abs(outputs[value] / outputs[np.sign(value) * CLAMP_INPUT] - 1) > 0.1:
            fail(f"the OTA's output moves by over 10% from {value:g} to {np.sign(value) * CLAMP_INPUT:g} V of "
                 "input, so it is not clamped")
    print(f"model: OTA clamp {large[0]:.4f} and {-large[1]:.4f} V at {CLAMP_INPUT:g} V of input", flush=True)
    return float(np.mean(large))


def noise_densities(folder, env):
    """Input-referred noise estimate of both ranges, the servo's included, from the noise bench's decks."""
    temp_c = float(env["SIGNOFF_TEMP"])
    cap = noise_bench.track_cap(folder, env)
    servo = noise_bench.servo_psd(folder, env)
    densities = {}
    for name, rng in (("hi", 1), ("lo", 0)):
        plot = noise_bench.run_range({"hi": "high", "lo": "low"}[name], rng, folder, env)
        densities[f"v_n_{name}"] = np.sqrt(noise_bench.estimate(plot, temp_c, cap)[0] ** 2 + servo)
    return densities


class Model:
    """The compiled model and its testbench."""

    def __init__(self, folder, parameters):
        self.folder = folder
        self.parameters = parameters
        self.binary = os.path.join(folder, "escalo_model.vvp")
        sources = [os.path.join(ROOT, "model", name) for name in ("escalo.sv", "tb_escalo.sv")]
        result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", self.binary] + sources,
                                capture_output=True, text=True)
        if result.returncode != 0 or not os.path.exists(self.binary):
            fail(f"iverilog failed on the model: {(result.stdout + result.stderr).strip()[:500]}")

    def run(self, name, frequency, range_hi, amplitude, settle, window, points_per_hold, noise, seed=NOISE_SEED,
            fast=0, offset=0.0, offset_time=0.0):
        """Log one window after settle (s); returns time, input, output and v_s."""
        step = 1 / (2 * FCHOP * points_per_hold)
        points = int(np.ceil(window / step - 1e-9)) + 1
        out = os.path.join(self.folder, f"{name}.txt")
        command = ["vvp", "-n", self.binary, f"+params={self.parameters}", f"+seed={seed}", f"+noise={noise}",
                   f"+amplitude={amplitude:.12g}", f"+frequency={frequency:.12g}", f"+range_hi={range_hi}",
                   f"+fast={fast}", f"+offset={offset:.12g}", f"+offset_time={offset_time:.12g}",
                   f"+settle={settle:.12g}", f"+step={step:.12g}", f"+points={points}", f"+out={out}"]
        result = subprocess.run(command, cwd=self.folder, capture_output=True, text=True)
        with open(os.path.join(self.folder, f"{name}.log"), "w") as handle:
            handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            fail(f"the model failed on {name}: {(result.stdout + result.stderr).strip()[-500:]}")
        self.servo_gain = servo_gains(result.stdout)
        data = np.loadtxt(out, ndmin=2)
        if data.shape != (points, 4) or not np.all(np.isfinite(data)):
            fail(f"the model wrote {data.shape[0]} of {points} rows to {out}")
        return data[:, 0], data[:, 1], data[:, 2], data[:, 3]

    def gain(self, frequency, range_hi):
        """Gain (dB) and phase (degrees) of one tone over its last whole period, and the record.

        The sample delay and the follower's pole turn the output by more than 90 degrees near 2 kHz,
        so the magnitude comes from the two fits; sine.gain_db checks the sign where it is judged.
        """
        period = 1 / frequency
        settle = max(SETTLE_PERIODS * period, SETTLE)
        points_per_hold = int(np.clip(np.ceil(LEAST_POINTS * frequency / (2 * FCHOP)), 1, MOST_POINTS_PER_HOLD))
        name = f"model_{'hi' if range_hi else 'lo'}_{frequency:g}hz"
        t, vin, vout, _ = self.run(name, frequency, range_hi, AMPLITUDE, settle, period, points_per_hold, 0)
        fit_in = sine.fit(t, vin, frequency, t[0], 1)
        fit_out = sine.fit(t, vout, frequency, t[0], 1)
        if not fit_in.amplitude > 0:
            fail(f"the model's input at {frequency:g} Hz has no tone")
        phase = np.degrees(np.angle(np.exp(1j * (fit_out.phase - fit_in.phase))))
        return 20 * np.log10(fit_out.amplitude / fit_in.amplitude), phase, (t, vin, vout)

    def noise_density(self, gain_db):
        """Input-referred density (V/rtHz) of the high range's output with zero input."""
        points_per_hold = 1
        t, _, vout, _ = self.run("model_noise", GAIN_TONE, 1, 0.0, SETTLE, NOISE_RECORD, points_per_hold, 1)
        rate = 1 / (t[1] - t[0])
        length = int(round(NOISE_SEGMENT * rate))
        window = np.hanning(length)
        starts = range(0, len(vout) - length + 1, length // 2)
        spectra = [np.abs(np.fft.rfft((vout[s:s + length] - vout[s:s + length].mean()) * window)) ** 2
                   for s in starts]
        psd = 2 * np.mean(spectra, axis=0) / (rate * np.sum(window ** 2))
        freq = np.fft.rfftfreq(length, 1 / rate)
        band = (freq >= NOISE_BAND[0]) & (freq <= NOISE_BAND[1])
        return np.sqrt(psd[band].mean()) / 10 ** (gain_db / 20)


    def recovery(self, name, fast, length, points_per_hold):
        """Record of the high range's output and v_s after a DC step at the input, v_s from zero."""
        return self.run(name, GAIN_TONE, 1, 0.0, 0.0, RECOVERY_STEP_TIME + length, points_per_hold, 0, fast=fast,
                        offset=RECOVERY_STEP, offset_time=RECOVERY_STEP_TIME)


def servo_gains(log):
    """The model's K = d(output)/d(v_s) of each range, from the line that it prints at its start."""
    lines = [line.split() for line in log.splitlines() if line.startswith("escalo_model: servo gain")]
    if len(lines) != 1 or len(lines[0]) != 9:
        fail("the model did not print its servo gain once")
    try:
        return {1: float(lines[0][3]), 0: float(lines[0][6])}
    except ValueError:
        fail(f"unparsed servo gain from the model: {' '.join(lines[0])}")


def fast_loop(servo_gain, conductance, c_int, f_chop, t_read, f_lp):
    """Crossover (Hz) and phase margin (degrees) of the FAST loop, K G_f / (j 2 pi f C_int).

    The loop holds the held sample's zero-order hold (its sinc and half a sample of delay), the read's
    delay t_read after each sample, and the follower's pole. It leaves out the sampling of G_f
    itself. The model moves v_s at every held sample, while the circuit's switched capacitor samples
    the output once a chop period on bank A's track window and delivers the charge on bank B's, about
    0.13 ms more delay (15 degrees at 320 Hz).
    """
    sample = 0.5 / f_chop

    def magnitude(freq):
        return (servo_gain * conductance / (2 * np.pi * freq * c_int) * abs(np.sinc(freq * sample))
                / np.hypot(1, freq / f_lp))

    # The magnitude falls monotonically up to the hold's first null, past the Nyquist frequency.
    low, high = 1e-6, f_chop
    if not magnitude(low) > 1 > magnitude(high):
        fail(f"the FAST loop does not cross unity between {low:g} and {high:g} Hz")
    for _ in range(200):
        middle = np.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
    crossover = np.sqrt(low * high)
    phase = -90 - 360 * crossover * (sample / 2 + t_read) - np.degrees(np.arctan(crossover / f_lp))
    return crossover, 180 + phase


def transistor_gain(folder, env):
    """High-range gain of the whole channel at 100 Hz, over half a period after the reset."""
    vdd = float(env["SIGNOFF_VDD"])
    link_sequencer(folder)

    stop = TRANSISTOR_FIT_START + 0.5 / GAIN_TONE
    simulate(folder, "model_channel", CHANNEL_DECK.format(
        header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=ROOT, vdd=vdd, half=vdd / 2,
        half_amplitude=AMPLITUDE / 2, tone=GAIN_TONE, stop=f"{1e3 * stop:g}m"),
        f"the whole channel for {1e3 * stop:g} ms")
    plot = read_raw(folder, "model_channel.raw")
    vin = plot["v(inp)"] - plot["v(inn)"]
    vout = plot["v(outp)"] - plot["v(outn)"]
    return sine.gain_db_half_period(plot.scale, vin, vout, GAIN_TONE, TRANSISTOR_FIT_START)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-transistor", action="store_true",
                        help="print the model's high-range gain only, without the transistor run")
    options = parser.parse_args()
    env = os.environ
    folder = env.get("SIGNOFF_DIR", ".")
    print(f"model: corner {env.get('SIGNOFF_CORNER', '?')}, {env['SIGNOFF_VDD']} V, {env['SIGNOFF_TEMP']} C",
          flush=True)

    # block simulations
    start = cpu_seconds()
    boost, sharing, level, timing = demodulator(folder, env)
    values = blocks(folder, env, level)
    values["g_b"] = boost
    values["k_rd"] = sharing
    values["v_os"] = offset(folder, env)
    values.update(noise_densities(folder, env))
    values["r_in"], values["i_sat"] = chain(folder, env)
    values["g_f"] = fast_conductance(folder, env, values["c_int"])
    values["y_clip"] = boost * sharing * clamp(folder, env)
    for name, (low, high) in PLAUSIBLE.items():
        if name not in values:
            fail(f"{name} was not measured")
        plausible(name, values[name], low, high)
    if not values["c_fb_lo"] > values["c_fb_hi"]:
        fail("the low range's feedback capacitor is not the larger")
    blocks_cpu = cpu_seconds() - start
    print(f"model: block simulations took {blocks_cpu:.1f} CPU-s", flush=True)

    # parameter file
    timing = {"f_chop": FCHOP, **timing}
    path = os.path.join(folder, "model_parameters.txt")
    with open(path, "w") as handle:
        for name, value in {**timing, **values}.items():
            handle.write(f"{name} {value:.9e}\n")
            print(f"model: {name} {value:.6g}", flush=True)

    # model sweep in both ranges
    start = cpu_seconds()
    model = Model(folder, path)
    tones = [(1, GAIN_TONE)] if options.no_transistor else [(range_hi, frequency) for range_hi in (1, 0)
                                                              for frequency in TONES]
    print(f"model: {len(tones)} model runs", flush=True)
    gains = {}
    phases = {}
    records = {}
    for range_hi, frequency in tones:
        gains[range_hi, frequency], phases[range_hi, frequency], records[range_hi, frequency] = \
            model.gain(frequency, range_hi)
        plausible(f"model gain at {frequency:g} Hz", gains[range_hi, frequency], *PLAUSIBLE_GAIN_DB)

    # the judged gains, with their sign checked
    for key in set(tones) & {(1, GAIN_TONE), (0, GAIN_TONE), (1, FLAT_TONE)}:
        t, vin, vout = records[key]
        gains[key] = sine.gain_db(t, vin, vout, key[1], t[0], 1)

    if options.no_transistor:
        print(f"model: model runs took {cpu_seconds() - start:.1f} CPU-s", flush=True)
        print(f"gain_hi_db = {gains[1, GAIN_TONE]:.4g}")
        return

    # datasheet curve
    table = os.path.join(folder, "model_gain.csv")
    with open(table, "w") as handle:
        handle.write("frequency_hz,gain_hi_db,phase_hi_deg,gain_lo_db,phase_lo_deg\n")
        for frequency in TONES:
            handle.write(f"{frequency:g},{gains[1, frequency]:.6f},{phases[1, frequency]:.3f},"
                         f"{gains[0, frequency]:.6f},{phases[0, frequency]:.3f}\n")
    print(f"model: gain against frequency written to {table}", flush=True)

    # ripple of the mismatch sample's offset, and the noise term read back
    t, _, vout = records[1, GAIN_TONE]
    ripple = sine.ripple_peak(t, vout, GAIN_TONE, FCHOP, t[0], 1)
    density = model.noise_density(gains[1, GAIN_TONE])
    if not 0.75 < density / values["v_n_hi"] < 1.25:
        fail(f"the model's noise reads {1e9 * density:.1f} nV/rtHz against its {1e9 * values['v_n_hi']:.1f}")
    print(f"model: input-referred noise of the model {1e9 * density:.1f} nV/rtHz "
          f"from {1e9 * values['v_n_hi']:.1f} given", flush=True)

    # servo corners from the model's own K
    corners = {range_hi: model.servo_gain[range_hi] / (2 * np.pi * values["r_in"] * values["c_int"])
               for range_hi in (1, 0)}
    first_order = 20 * np.log10(FLAT_TONE / np.hypot(FLAT_TONE, corners[1]))
    print(f"model: servo K {model.servo_gain[1]:.4g} (high range) and {model.servo_gain[0]:.4g} (low range); "
          f"a first-order high-pass at {corners[1]:.4g} Hz gives {first_order:.3f} dB at {FLAT_TONE:g} Hz", flush=True)

    # FAST loop of the high range, where K is largest
    crossover, margin = fast_loop(model.servo_gain[1], values["g_f"], values["c_int"], FCHOP, timing["t_read"],
                                  values["f_lp"])

    # recovery in FAST, over three times the clamped output's slew
    target = -values["c_in"] / values["c_s"] * RECOVERY_STEP
    slew = values["c_int"] * abs(target) / (values["g_f"] * values["g_follower"] * values["y_clip"])
    t, _, vout, v_s = model.recovery("model_recovery_fast", 1, 3 * slew + 20e-3, 4)
    try:
        recovery_fast = settle.recovery_time(t, vout, RECOVERY_STEP_TIME, RECOVERY_BAND, 1 / FCHOP, final=0.0)
    except settle.UnsettledError as error:
        fail(f"the FAST recovery record is too short: {error}")
    print(f"model: FAST takes v_s to {v_s[-1]:.4f} V of {target:.4f} V; the clamped output slews it in "
          f"{1e3 * slew:.2f} ms", flush=True)

    # recovery in normal mode, extrapolated where the record ends first
    t, _, vout, v_s = model.recovery("model_recovery_normal", 0, NORMAL_RECORD, 1)
    try:
        recovery_normal = settle.recovery_time(t, vout, RECOVERY_STEP_TIME, RECOVERY_BAND, 1 / FCHOP, final=0.0)
    except settle.UnsettledError:
        last = t >= t[-1] - 0.1 * NORMAL_RECORD
        rate = np.polyfit(t[last], v_s[last], 1)[0]
        if not rate * (target - v_s[-1]) > 0:
            fail(f"v_s moves at {rate:g} V/s in normal mode, away from {target:.4f} V")
        recovery_normal = t[-1] - RECOVERY_STEP_TIME + (target - v_s[-1]) / rate
        print(f"model: recovery_normal_s is extrapolated: after {NORMAL_RECORD:g} s v_s is at {v_s[-1]:.4f} V of "
              f"{target:.4f} V and moves at {rate:.4g} V/s. The slower tail after the output leaves its clamp "
              "is left out, so the figure is a lower bound.", flush=True)
    model_cpu = cpu_seconds() - start
    print(f"model: model runs took {model_cpu:.1f} CPU-s", flush=True)

    # one transistor run
    start = cpu_seconds()
    transistor = plausible("transistor gain", transistor_gain(folder, env), *PLAUSIBLE_GAIN_DB)
    print(f"model: transistor gain {transistor:.3f} dB at 100 Hz, model {gains[1, GAIN_TONE]:.3f} dB", flush=True)
    print(f"model: transistor run took {cpu_seconds() - start:.1f} CPU-s", flush=True)

    print("model: figures from the real-number model, except the transistor gain")
    figures = {
        "flat_db": gains[1, FLAT_TONE] - gains[1, GAIN_TONE],
        "corner_hz": corners[1],
        "corner_lo_hz": corners[0],
        "fast_crossover_hz": crossover,
        "fast_margin_deg": margin,
        "recovery_fast_ms": 1e3 * recovery_fast,
        "recovery_normal_s": recovery_normal,
        "gain_hi_db": gains[1, GAIN_TONE],
        "gain_lo_db": gains[0, GAIN_TONE],
        "ripple_mv": 1e3 * ripple,
        "noise_nv": 1e9 * density,
        "transistor_gain_hi_db": transistor,
        "agree_db": abs(gains[1, GAIN_TONE] - transistor),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        fail(error)
