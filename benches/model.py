# Behavioural model bench

import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from ozgf import measure, rawfile  # noqa: E402
from ozgf.model import Channel, dynamic_range_db, fit_numerator  # noqa: E402
from ozgf.rawfile import MeasurementError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TONE_HZ = 1097.0
THD_LIMIT_PCT = 5.0
THD_LEVELS = (0.1e-6, 0.5e-6, 2e-6)
# The harmonic laws are trusted to half again the largest simulated tone, the top of the compression sweep.
THD_SEARCH_TOP = 1.5 * THD_LEVELS[-1]
NOISE_BAND = (100.0, 10e3)
IDLE_BAND = (10.0, 20e3)
OPERATING_POINT_LIMIT_PCT = 2.0
OPERATING_POINT_DRIFT_PCT = 0.01


class SimulationError(RuntimeError):
    """A deck that stopped, or printed less than it must."""


def inline(path):
    """Text of a product SPICE file with its $ROOT includes pasted in."""
    lines = []
    for line in open(path).read().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            lines.append(inline(os.path.join(ROOT, words[1][len("$ROOT/"):])))
        else:
            lines.append(line)
    return "\n".join(lines)


def run_deck(name, title, body, needed):
    """Write a deck behind the corner's header and netlist, run it and return its figures."""
    deck = (f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n{body}\n.end\n")
    with open(os.path.join(folder(), f"{name}.sp"), "w") as handle:
        handle.write(deck)
    print(f"model: running {name}", flush=True)
    start = time.time()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder(), capture_output=True, text=True)
    with open(os.path.join(folder(), f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    print(f"model: {name} took {time.time() - start:.0f} s", flush=True)
    return check_output(name, result.returncode, result.stdout + result.stderr, needed)


def check_output(name, returncode, text, needed):
    """Figures printed as 'name = value', refused on an error or a missing figure."""
    figures = {key: float(value) for key, value in
               re.findall(r"^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$", text, re.M)}
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {returncode}, see {name}.log")
    if re.search(r"^Error|timestep too small", text, re.M | re.I):
        raise SimulationError(f"{name}: ngspice reported an error, see {name}.log")
    missing = [key for key in needed if key not in figures or not np.isfinite(figures[key])]
    if missing:
        raise SimulationError(f"{name}: no {', '.join(missing)}, see {name}.log")
    return figures


def load(name, vectors):
    """Vectors of a raw file that a deck wrote."""
    return rawfile.load(os.path.join(folder(), name), vectors)


def folder():
    return os.environ.get("SIGNOFF_DIR", ".")


# Deck texts

CONTROL_LEVELS = """vdd vdd 0 {vdd}
vmute mute 0 0
vmuteb muteb 0 {vdd}
vclampb clampb 0 {vdd}
"""

# The tone steps up at whole periods, by sources that start in phase, so one transient holds every level.
SEGMENT_PERIODS = 8
SEGMENT = SEGMENT_PERIODS / TONE_HZ
NORTON_INPUT = f"""vrest rest 0 0.77
iin rest iin dc 0 ac 1
itone1 rest iin sin(0 {{tone*{THD_LEVELS[0]:g}}} {TONE_HZ:g} 0)
itone2 rest iin sin(0 {{tone*{THD_LEVELS[1] - THD_LEVELS[0]:g}}} {TONE_HZ:g} {SEGMENT:.9e})
itone3 rest iin sin(0 {{tone*{THD_LEVELS[2] - THD_LEVELS[1]:g}}} {TONE_HZ:g} {2 * SEGMENT:.9e})
rn iin rest 100meg
cn iin rest 2p
"""

# Newton iteration fails at ss_cold for the filter's blocks, so the last fallback is a long transient.
FALLBACK = "optran 0 0 0 10u 60m 0"

# A point off the charge balance by the leakage at ff_hot can still be a solution, so such a
# point is kept only if a transient started from it leaves the state's charge current still.
OPERATING_POINT = """let charge = @n.xb.x1.xpqu.nsg13_lv_pmos[ide] + @n.xb.x1.xmo1u.nsg13_lv_pmos[ige] + @n.xb.x1.xmo2u.nsg13_lv_pmos[ige] + @n.xb.x1.xsw.nsg13_lv_pmos[ide] + @n.xb.x1.xsxu.nsg13_lv_pmos[ide] + @n.xb.x1.xsxl.nsg13_lv_pmos[ige]
let loss = -(@n.xb.x1.xmbu.nsg13_lv_pmos[ise] + @n.xb.x1.xmbu.nsg13_lv_pmos[ibe])
let op_error_pct = 100*abs(loss/charge - 1)
echo op_error_pct_%(label)s = $&op_error_pct
let drift_pct = 0
if op_error_pct >= 2
save all @n.xb.x1.xmbu.nsg13_lv_pmos[ids]
tran 10u 1m
let charge = @n.xb.x1.xmbu.nsg13_lv_pmos[ids]
let drift_pct = 100*abs(charge[length(charge) - 1]/charge[0] - 1)
setplot previous
end
echo op_drift_pct_%(label)s = $&drift_pct
"""

REST_VOLTAGE = """* set the Norton return to the pin's rest voltage
op
let vr = v(iin)
set restv = $&vr
alter vrest dc = $restv
op
let vr = v(iin)
set restv = $&vr
alter vrest dc = $restv
"""


def bias_deck():
    lines = ["* bias core with its lines into consumer diodes",
             "vdd vdd 0 {vdd}",
             "ven en_a 0 pwl(0 0 10u 0 11u {vdd})",
             "venb enb_a 0 pwl(0 {vdd} 10u {vdd} 11u 0)",
             "xdut vdd 0 en_a enb_a ok_a i0_1 i0_2 i0_3 i0_4 iz ib_0 ib_1 ib_2 ib_3 ib_4 ibe ilpf i0c ith",
             "+ itail iofs bias_core"]
    names = ["i0_1", "iz", "ib_0", "ib_1", "ibe", "ilpf", "i0c", "ith", "itail", "iofs"]
    for name in ["i0_1", "i0_2", "i0_3", "i0_4", "iz", "ib_0", "ib_1", "ib_2", "ib_3", "ib_4",
                 "ibe", "ilpf", "i0c", "ith", "itail", "iofs"]:
        lines.append(f"vsense_{name} load_{name} {name} 0")
        lines.append(f"xload_{name} load_{name} load_{name} vdd vdd sg13_lv_pmos w=2u l=32u ng=1 m=1")
    lines += [".control", "set num_threads=1", "tran 2u 3m"]
    for name in names:
        lines.append(f"meas tran line_{name} avg i(vsense_{name}) from=2.8m to=3m")
        lines.append(f"let line_{name} = abs(line_{name})")
        lines.append(f"echo line_{name} = $&line_{name}")
    lines.append(".endc")
    body = inline(os.path.join(ROOT, "spice/bias_core.spice")) + "\n" + "\n".join(lines)
    return body, [f"line_{name}" for name in names]


def bias_sources(bias, extra=""):
    i0 = bias["line_i0_1"]
    return f"""ii0 i0 0 {i0:.6e}
iib ib 0 {bias['line_ib_1']:.6e}
iib0 ib0 0 {bias['line_ib_0']:.6e}
iqu iqu 0 {{iq}}
iql iql 0 {{iq}}
cwi0 i0 0 1p
cwib ib 0 1p
cwib0 ib0 0 1p
cwqu iqu 0 1p
cwql iql 0 1p
{extra}"""


TONES = f"""
* tones of {', '.join(f'{level:g}' for level in THD_LEVELS)} A at Q-min, one after the other
alterparam iq={{i0:.6e}}
alterparam tone=1
reset
{FALLBACK}
alter vrest dc = $restv
tran 5u {len(THD_LEVELS) * SEGMENT:.9e} 0 5u
write %(raw)s %(vectors)s
"""


def splitter_head(bias, iq, extra=""):
    """Filter cells, control levels, bias lines, Norton input and the splitter."""
    return f"""{inline(os.path.join(ROOT, 'spice/filter.spice'))}
.option abstol=1e-15
.param iq={iq:.6e} tone=0
{CONTROL_LEVELS}
{bias_sources(bias, extra)}
{NORTON_INPUT}
xs vdd 0 iin u0 l0 ib0 mute muteb gms_split
"""


def ac_at_iq(label, raw, i0, ratio, vectors):
    """An .ac sweep at IQ = ratio I0 from its own settled point, with that point judged."""
    return f"""
* small signal at IQ = {ratio:g} I0
alterparam iq={i0 * ratio:.6e}
reset
{FALLBACK}
alter vrest dc = $restv
ac dec 100 20 50k
write {raw} {vectors}
{OPERATING_POINT % {'label': label}}"""


def biquad_deck(bias):
    """Splitter and two lowpass biquads joined by the interstage cascode, at both ends of the IQ range."""
    i0 = bias["line_i0_1"]
    body = splitter_head(bias, i0 / 8) + f"""xb vdd 0 l0 u0 oc ol gu gl p1u p1l i0 ib iqu iql clampb biquad_lp
vp1u p1u sink 0
vp1l p1l sink 0

* second biquad behind the cascode, as in the signal path
xca ou ib oc oc sg13_lv_pmos w=60u l=0.5u ng=30 m=1
vmu ou u1 0
vml ol l1 0
xb2 vdd 0 u1 l1 ou2 ol2 gu2 gl2 vdd vdd i02 ib2 iqu2 iql2 clampb biquad_lp
ii02 i02 0 {i0:.6e}
iib2 ib2 0 {bias['line_ib_1']:.6e}
iqu2 iqu2 0 {{iq}}
iql2 iql2 0 {{iq}}
cwi02 i02 0 1p
cwib2 ib2 0 1p
cwqu2 iqu2 0 1p
cwql2 iql2 0 1p
vou ou2 sink 0
vol ol2 sink 0
vsink sink 0 0.9

.control
set num_threads=1
{FALLBACK}
{REST_VOLTAGE}
echo rest_v = $restv
"""
    for label, ratio in (("qmax", 1 / 8), ("qmin", 1.0)):
        body += ac_at_iq(label, f"biquad_{label}.raw", i0, ratio, "i(vmu) i(vml) i(vou) i(vol)") + "\n"
    body += TONES.format(i0=i0) % {"raw": "tones.raw", "vectors": "i(vmu) i(vml)"}
    body += ".endc"
    return body, ["op_error_pct_qmax", "op_error_pct_qmin", "op_drift_pct_qmax", "op_drift_pct_qmin", "rest_v"]


def output_deck(bias, rest):
    """Splitter, one lowpass biquad, the interstage cascode and the output stage at Q-min."""
    i0 = bias["line_i0_1"]
    body = splitter_head(bias, i0) + f"""xb vdd 0 l0 u0 ou ol gu gl vdd vdd i0 ib iqu iql clampb biquad_lp

* output stage behind the cascode, as behind the last biquad of the channel
vou ou ouc 0
vol ol inu 0
xca inl ib ouc ouc sg13_lv_pmos w=60u l=0.5u ng=30 m=1
xo vdd 0 inu inl gl gu iout ienv mute muteb out_stage
vstimulator stimulator 0 1.2
istanding stimulator load 2u
viout iout load 0
xload load load 0 0 sg13_lv_nmos w=1u l=12u ng=1 m=1
vienv ienv 0 {{vdd/2}}

.control
set num_threads=1
{FALLBACK}
set restv = {rest:.6f}
alter vrest dc = $restv
ac dec 100 20 50k
write output.raw i(vou) i(vol) i(viout) i(vienv)
{OPERATING_POINT % {'label': 'output'}}
{TONES.format(i0=i0) % {"raw": "output_tones.raw", "vectors": "i(viout)"}}
.endc"""
    return body, ["op_error_pct_output", "op_drift_pct_output"]


def noise_deck(bias, rest):
    """Splitter and the bandpass biquad at Q-max."""
    i0 = bias["line_i0_1"]
    zero_line = f"iiz iz 0 {bias['line_iz']:.6e}" + chr(10) + "cwiz iz 0 1p"
    body = splitter_head(bias, i0 / 8, zero_line) + f"""xb vdd 0 l0 u0 ou ol i0 ib iqu iql iz clampb biquad_bp
vou ou sink 0
vol ol sink 0
vsink sink 0 0.9
bsense sense 0 v = 1e6*(i(vou) - i(vol))

.control
set num_threads=1
{FALLBACK}
set restv = {rest:.6f}
alter vrest dc = $restv
noise v(sense) iin dec 50 5 40k
setplot previous
write noise.raw inoise_spectrum
{OPERATING_POINT % {'label': 'noise'}}
"""
    for label, ratio in (("bandpass_qmax", 1 / 8), ("bandpass_qmin", 1.0)):
        body += ac_at_iq(label, f"{label}.raw", i0, ratio, "i(vou) i(vol)") + "\n"
    body += ".endc"
    return body, ["op_error_pct_noise", "op_drift_pct_noise", "op_error_pct_bandpass_qmax",
                  "op_drift_pct_bandpass_qmax", "op_error_pct_bandpass_qmin", "op_drift_pct_bandpass_qmin"]


def agc_deck(bias):
    """Rectifier, envelope lowpass and Q control swept by a DC input."""
    lines = [inline(os.path.join(ROOT, "spice/agc.spice")),
             ".option abstol=1e-14 gmin=1e-14",
             "vdd vdd 0 {vdd}",
             "ienv 0 ienv dc 0 ac 1",
             "vclamp clamp_a 0 0",
             "vclampb clampb_a 0 {vdd}"]
    for name in ("ibe", "ilpf", "i0c", "ith", "itail", "iofs"):
        lines.append(f"i{name} {name} 0 {bias['line_' + name]:.6e}")
    lines.append("xdut vdd 0 ienv clamp_a clampb_a 0 0 0 0 env_out ibe ilpf i0c ith itail iofs "
                 "iq_1 iq_2 iq_3 iq_4 iq_5 iq_6 iq_7 iq_8 agc")
    lines.append("* biquad-like pMOS diode loads on the IQ lines")
    for line in range(1, 9):
        lines.append(f"vsense_iq_{line} iq_{line} load_iq_{line} 0")
        lines.append(f"xload_iq_{line} load_iq_{line} load_iq_{line} vdd vdd sg13_lv_pmos w=2u l=32u ng=1 m=1")
    lines += ["* neighbour-like load on the envelope copy",
              "vsense_env env_out load_env 0",
              "xload_env load_env load_env 0 0 sg13_lv_nmos w=0.5u l=10u ng=1 m=8",
              ".control",
              "set num_threads=1",
              "save i(vsense_env) i(vsense_iq_1)",
              "dc ienv -100n 100n 0.5n",
              "write agc_fine.raw i(vsense_env) i(vsense_iq_1)",
              "dc ienv -5u 5u 10n",
              "write agc_wide.raw i(vsense_env) i(vsense_iq_1)",
              "* envelope pole about a 20 nA input",
              "alter ienv dc = 20n",
              "ac dec 50 1m 1k",
              "write agc_ac.raw i(vsense_env)",
              "echo agc_done = 1",
              ".endc"]
    return "\n".join(lines), ["agc_done"]


CHANNEL_FIXTURE = """vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
ven EN 0 {vddd}
vclamp CLAMP 0 0
vmute MUTE 0 0

* Norton source at the input, returned to the pin's rest voltage in the biquad deck, because
* the 10 ms servo of the transistor benches is still moving at the end of a short fallback
vreturn return 0 {rest}
rsource IIN return 100meg
csource IIN return 2p
isource return IIN dc 0 ac 1

* stimulator-input mirror at the output
vstimulator stimulator 0 1.2
istanding stimulator load 2u
vsense IOUT load 0
xload load load 0 0 sg13_lv_nmos w=1u l=12u ng=1 m=1

* envelope held by a DC current into a neighbour input, own envelope into a neighbour's diode
ihold VDDA ENV_L1 dc {hold}
xneighbour ENV_OUT ENV_OUT 0 0 sg13_lv_nmos w=4u l=8u ng=1 m=1
cready VDDA_OK 0 5f
xdut VDDA VDDD 0 EN CLAMP MUTE VDDA_OK IIN IOUT ENV_L1 0 0 0 ENV_OUT VDDS channel
"""


# All terminal currents point into the state node. The idle copy MO2U has its drain on VDD and
# tunnels into the state, so the copies' gate currents count with the IQ copy.
STATE_BALANCE = """let charge = @n.xdut.xsignal.xb3.x1.xpqu.nsg13_lv_pmos[ide] + @n.xdut.xsignal.xb3.x1.xmo1u.nsg13_lv_pmos[ige] + @n.xdut.xsignal.xb3.x1.xmo2u.nsg13_lv_pmos[ige] + @n.xdut.xsignal.xb3.x1.xsw.nsg13_lv_pmos[ide] + @n.xdut.xsignal.xb3.x1.xsxu.nsg13_lv_pmos[ide] + @n.xdut.xsignal.xb3.x1.xsxl.nsg13_lv_pmos[ige]
let loss = -(@n.xdut.xsignal.xb3.x1.xmbu.nsg13_lv_pmos[ise] + @n.xdut.xsignal.xb3.x1.xmbu.nsg13_lv_pmos[ibe])
let op_error_pct = 100*abs(loss/charge - 1)"""


def channel_deck(rest):
    """Whole channel, .ac at Q-min (envelope held) and at Q-max (envelope at rest)."""
    body = f"""{inline(os.path.join(ROOT, 'spice/channel.spice'))}
.param hold=2u rest={rest:.6f}
.option abstol=1e-15
{CHANNEL_FIXTURE}
.control
set num_threads=1
"""
    # Q-min is damped and settles within 2 ms; Q-max needs the 25 ms of ac_qmax. Steps of at
    # most 0.5 us: without the cascode on the last state's upper copy, 1 us steps stopped with
    # 'timestep too small' at tt. A 20 us supply ramp instead also ran, but left the Q control
    # short of Q-min after 2 ms (IQ/2 0.82 nA against 1.01 nA).
    for label, hold, settle in (("qmin", "2u", "2m"), ("qmax", "0", "25m")):
        body += f"""
* sweep from the operating point with the envelope input at {hold}
alterparam hold={hold}
reset
optran 0 0 0 0.5u {settle} 0
ac dec 100 100 10k

* judge the point by the net current into the third biquad's first upper state
{STATE_BALANCE}
echo channel_op_error_pct_{label} = $&op_error_pct
let iq_na = 1e9*abs(@n.xdut.xsignal.xb3.x1.xpqdu.nsg13_lv_pmos[ids])
echo channel_iq_half_na_{label} = $&iq_na
if op_error_pct < {OPERATING_POINT_LIMIT_PCT:g}
write channel_{label}.raw i(vsense)
end
"""
    body += ".endc"
    return body, ["channel_op_error_pct_qmin", "channel_op_error_pct_qmax"]


# Parameters from the block results

def refuse_fallback(figures, label):
    error = figures[f"op_error_pct_{label}"]
    drift = figures[f"op_drift_pct_{label}"]
    if error >= OPERATING_POINT_LIMIT_PCT and drift >= OPERATING_POINT_DRIFT_PCT:
        raise SimulationError(f"{label}: operating point {error:.3g}% off and moving {drift:.3g}% in 1 ms, "
                              "not a solution")
    if error >= OPERATING_POINT_LIMIT_PCT:
        print(f"model: {label}: operating point {error:.3g}% off the charge balance but still within "
              f"{drift:.3g}% over 1 ms, kept as a solution")


def biquad_parameters(figures):
    """Pole frequency, Q and low-frequency gain of the second biquad, fed by the first, at both ends of the IQ range."""
    poles = {}
    for label in ("qmax", "qmin"):
        refuse_fallback(figures, label)
        data = load(f"biquad_{label}.raw", ["frequency", "i(vmu)", "i(vml)", "i(vou)", "i(vol)"])
        frequency = np.real(data["frequency"])
        first = data["i(vmu)"] - data["i(vml)"]
        response = (data["i(vou)"] - data["i(vol)"]) / first
        phase = np.unwrap(np.angle(response / response[0]))
        crossing = np.nonzero(phase <= -np.pi / 2)[0]
        if crossing.size == 0 or crossing[0] == 0:
            raise MeasurementError(f"biquad at {label}: the phase does not cross -90 degrees in the sweep")
        index = crossing[0]
        f0 = float(np.interp(-np.pi / 2, phase[index - 1:index + 1][::-1], frequency[index - 1:index + 1][::-1]))
        gain = abs(response[0])
        q = float(np.interp(f0, frequency, np.abs(response)) / gain)
        at_tone = float(np.interp(TONE_HZ, frequency, np.abs(first)))
        poles[label] = {"f0": f0, "q": q, "gain": float(gain), "at_tone": at_tone}
        print(f"model: second biquad at {label}: f0 {f0:.4g} Hz, Q {q:.4g}, gain {gain:.4g}", flush=True)
    return poles


def bandpass_parameters(figures, poles):
    """Gain and zero ratio of the bandpass biquad on the lowpass biquad's poles."""
    fitted = {}
    for label in ("bandpass_qmax", "bandpass_qmin"):
        refuse_fallback(figures, label)
        data = load(f"{label}.raw", ["frequency", "i(vou)", "i(vol)"])
        pole = poles[label.split("_")[1]]
        fitted[label] = fit_numerator(np.real(data["frequency"]), data["i(vou)"] - data["i(vol)"],
                                      pole["f0"], pole["q"])
        print(f"model: {label}: gain {fitted[label][0]:.4g}, zero ratio {fitted[label][1]:.4g}", flush=True)
    return fitted


def output_parameters(figures):
    """Output stage gain over the last biquad's pair, the envelope copy over IOUT, and IOUT at the tone."""
    refuse_fallback(figures, "output")
    data = load("output.raw", ["frequency", "i(vou)", "i(vol)", "i(viout)", "i(vienv)"])
    index = int(np.argmin(np.abs(np.real(data["frequency"]) - TONE_HZ)))
    pair = data["i(vou)"][index] - data["i(vol)"][index]
    return (float(abs(data["i(viout)"][index] / pair)),
            float(abs(data["i(vienv)"][index] / data["i(viout)"][index])),
            float(abs(data["i(viout)"][index])))


def thd_parameters(name, vectors, small_signal):
    """Harmonic ratios at Q-min for each tone level, and the fundamental's compression."""
    data = load(name, ["time"] + vectors)
    time = np.real(data["time"])
    signal = np.real(data[vectors[0]] - data[vectors[1]]) if len(vectors) == 2 else np.real(data[vectors[0]])
    second, third, fundamental, total = [], [], [], []
    for index, level in enumerate(THD_LEVELS):
        inside = time <= (index + 1) * SEGMENT * (1 + 1e-9)
        thd, amplitudes = measure.thd_percent(time[inside], signal[inside], TONE_HZ, periods=4)
        second.append(amplitudes[1] / amplitudes[0])
        third.append(amplitudes[2] / amplitudes[0])
        fundamental.append(amplitudes[0] / (level * small_signal))
        total.append(thd)
        print(f"model: {name} at {level:g} A: THD {thd:.3g}%, H2 {second[-1]:.3g}, H3 {third[-1]:.3g}, "
              f"fundamental {fundamental[-1]:.3g} of small signal", flush=True)
    return np.array(second), np.array(third), np.array(fundamental), np.array(total)


def agc_parameters(bias):
    """Static envelope curve, the law points and the envelope pole."""
    curves = []
    for name in ("agc_fine.raw", "agc_wide.raw"):
        curves.append(load(name, ["i(vsense_env)", "i(vsense_iq_1)"]))
    fine, wide = curves
    if fine["i(vsense_env)"].size != 401 or wide["i(vsense_env)"].size != 1001:
        raise MeasurementError("the envelope sweeps have the wrong number of points")
    fine_input = np.linspace(-100e-9, 100e-9, 401)
    wide_input = np.linspace(-5e-6, 5e-6, 1001)
    outside = np.abs(wide_input) > 100e-9
    drive = np.concatenate([fine_input, wide_input[outside]])
    envelope = np.abs(np.real(np.concatenate([fine["i(vsense_env)"], wide["i(vsense_env)"][outside]])))
    iq = np.abs(np.real(np.concatenate([fine["i(vsense_iq_1)"], wide["i(vsense_iq_1)"][outside]])))
    order = np.argsort(drive)
    drive, envelope, iq = drive[order], envelope[order], iq[order]

    # law points along the positive half, IQ/I0 of the filter against the envelope copy
    positive = drive >= 0
    law_envelope, law_iq = envelope[positive], iq[positive] / bias["line_i0_1"]
    keep = np.concatenate([[True], np.diff(np.maximum.accumulate(law_envelope)) > 0])
    keep &= law_envelope >= np.maximum.accumulate(law_envelope)
    law_envelope, law_iq = law_envelope[keep], law_iq[keep]
    if law_envelope.size < 10:
        raise MeasurementError("the envelope copy does not rise with the rectifier input")

    data = load("agc_ac.raw", ["frequency", "i(vsense_env)"])
    frequency = np.real(data["frequency"])
    magnitude = np.abs(data["i(vsense_env)"])
    below = np.nonzero(magnitude < magnitude[0] / np.sqrt(2))[0]
    if below.size == 0:
        raise MeasurementError("the envelope response never falls 3 dB")
    index = below[0]
    corner = float(np.interp(magnitude[0] / np.sqrt(2), magnitude[index - 1:index + 1][::-1],
                             frequency[index - 1:index + 1][::-1]))
    tau = 1 / (2 * np.pi * corner)
    large = np.abs(drive) >= 1e-6
    gain = float(np.median(envelope[large] / np.abs(drive[large])))
    return drive, envelope, law_envelope, law_iq, tau, gain


def noise_parameters(figures):
    refuse_fallback(figures, "noise")
    data = load("noise.raw", ["frequency", "inoise_spectrum"])
    return np.real(data["frequency"]), np.abs(data["inoise_spectrum"])


def main():
    started = time.time()
    results = {}
    # The decks that need only the bias lines, or the biquad deck's rest voltage, run side by side.
    with ThreadPoolExecutor(max_workers=4) as pool:
        try:
            bias_body, bias_needed = bias_deck()
            bias = run_deck("bias", "Model: bias core line currents", bias_body, bias_needed)
            for name in ("i0_1", "iz", "itail", "iofs"):
                print(f"line_{name}_na = {bias['line_' + name] * 1e9:.5g}")
            agc_run = pool.submit(run_deck, "agc", "Model: envelope detector and Q law", *agc_deck(bias))

            body, needed = biquad_deck(bias)
            figures = run_deck("biquad", "Model: splitter and lowpass biquad", body, needed)
            rest = figures["rest_v"]
            channel_run = pool.submit(run_deck, "channel", "Model: whole channel at Q-min and Q-max",
                                      *channel_deck(rest))
            output_run = pool.submit(run_deck, "output", "Model: biquad and output stage",
                                     *output_deck(bias, rest))
            noise_run = pool.submit(run_deck, "noise", "Model: splitter and bandpass biquad noise",
                                    *noise_deck(bias, rest))
            poles = biquad_parameters(figures)
            second, third, fundamental, total = thd_parameters("tones.raw", ["i(vmu)", "i(vml)"],
                                                               poles["qmin"]["at_tone"])

            figures.update(output_run.result())
            output_gain, copy_ratio, output_at_tone = output_parameters(figures)
            last = thd_parameters("output_tones.raw", ["i(viout)"], output_at_tone)

            figures.update(noise_run.result())
            noise_frequency, noise_density = noise_parameters(figures)
            fitted = bandpass_parameters(figures, poles)

            agc_run.result()
            drive, envelope, law_envelope, law_iq, tau, envelope_gain = agc_parameters(bias)
        except (SimulationError, MeasurementError, OSError) as error:
            print(f"error: {error}")
            return 1

        channel = Channel(
            r_max=1 / 8, r_min=1.0,
            f0_max=poles["qmax"]["f0"], f0_min=poles["qmin"]["f0"],
            q_max=poles["qmax"]["q"], q_min=poles["qmin"]["q"],
            zero_max=fitted["bandpass_qmax"][1], zero_min=fitted["bandpass_qmin"][1],
            bandpass_gain_max=fitted["bandpass_qmax"][0], bandpass_gain_min=fitted["bandpass_qmin"][0],
            gain_max=poles["qmax"]["gain"], gain_min=poles["qmin"]["gain"],
            output_gain=output_gain, copy_ratio=copy_ratio,
            rectifier_input=drive, envelope_output=envelope,
            law_envelope=law_envelope, law_ratio=law_iq, envelope_tau=tau,
            noise_frequency=noise_frequency, noise_density=noise_density,
            thd_input=np.array(THD_LEVELS), second_harmonic=second, third_harmonic=third,
            fundamental_ratio=fundamental, last_second_harmonic=last[0], last_third_harmonic=last[1],
            last_fundamental_ratio=last[2])

        # model figures
        try:
            floor = channel.noise_floor(*NOISE_BAND)
            capped = channel.thd(THD_SEARCH_TOP, TONE_HZ) < THD_LIMIT_PCT
            if capped:
                print(f"model: THD stays below {THD_LIMIT_PCT:g}% up to {THD_SEARCH_TOP:g} A, "
                      "so the dynamic range is taken there and is a lower bound")
                thd_input = THD_SEARCH_TOP
            else:
                thd_input = channel.thd_limit_input(THD_LIMIT_PCT, TONE_HZ, 1e-9, THD_SEARCH_TOP)
            dr_db = dynamic_range_db(thd_input, floor)
            idle_q, idle_ratio = channel.idle_q(*IDLE_BAND)
            q_zero = channel.pole(channel.idle_ratio())[1]
        except (MeasurementError, ValueError) as error:
            print(f"error: {error}")
            return 1

        parameters = {
            "f0_qmax_hz": channel.f0_max, "f0_qmin_hz": channel.f0_min,
            "q_max": channel.q_max, "q_min": channel.q_min,
            "zero_qmax": channel.zero_max, "zero_qmin": channel.zero_min, "line_zero_ratio": bias["line_iz"] / bias["line_i0_1"],
            "bandpass_gain_qmax": channel.bandpass_gain_max, "bandpass_gain_qmin": channel.bandpass_gain_min,
            "gain_qmax": channel.gain_max, "gain_qmin": channel.gain_min, "output_gain": channel.output_gain,
            "copy_ratio": channel.copy_ratio, "envelope_tau_ms": tau * 1e3, "envelope_gain": envelope_gain,
            "law_idle": channel.idle_ratio(), "law_top": float(law_iq.max()),
            "noise_density_1khz_fa_rthz": float(np.interp(1e3, noise_frequency, noise_density)) * 1e15,
            "biquad_thd_pct": dict(zip([f"{level:g}" for level in THD_LEVELS], total.tolist())),
            "last_stage_thd_pct": dict(zip([f"{level:g}" for level in THD_LEVELS], last[3].tolist())),
        }
        for key, value in parameters.items():
            if not isinstance(value, dict):
                print(f"{key} = {value:.6g}")
        peak, centre, width = channel.peak(channel.idle_ratio())
        print(f"cf_hz = {centre:.5g}")
        print(f"qmax_peak_db = {20 * np.log10(peak):.5g}")
        print(f"qmax_bandwidth_hz = {width:.5g}")
        print(f"noise_floor_pa = {floor * 1e12:.5g}")
        print(f"thd_input_ua = {thd_input * 1e6:.5g}")
        print(f"thd_input_capped = {int(capped)}")
        print(f"dr_db = {dr_db:.5g}")
        print(f"idle_q = {idle_q:.5g}")
        print(f"q_zero_envelope = {q_zero:.5g}")
        print(f"idle_q_error_pct = {100 * abs(idle_q / q_zero - 1):.5g}")

        # response family, compression and THD curves
        frequency = np.geomspace(100, 10e3, 401)
        family = {str(q): (20 * np.log10(np.abs(channel.response(frequency, channel.ratio_for_q(q))))).tolist()
                  for q in range(1, 9)}
        inputs = np.geomspace(1e-12, 3e-6, 60)
        outputs = channel.compression(inputs, TONE_HZ)
        thd_inputs = np.geomspace(1e-8, 3e-6, 40)
        thd_curve = [channel.thd(a, TONE_HZ) for a in thd_inputs]
        results.update({
            "corner": os.environ.get("SIGNOFF_CORNER", ""),
            "ac_family": {"frequency_hz": frequency.tolist(), "gain_db": family},
            "compression": {"input_a": inputs.tolist(), "output_a": outputs.tolist()},
            "thd": {"input_a": thd_inputs.tolist(), "thd_percent": thd_curve},
            "noise": {"frequency_hz": noise_frequency.tolist(), "density_a_rthz": noise_density.tolist()},
            "noise_floor_a": floor, "thd_input_a": thd_input, "thd_input_capped": bool(capped), "dr_db": dr_db,
            "idle_q": idle_q, "idle_ratio": idle_ratio, "parameters": parameters,
            "channel": channel.parameters(),
        })

        # transistor runs of the whole channel
        status = 0
        try:
            figures = channel_run.result()
        except SimulationError as error:
            print(f"error: {error}")
            figures = {}
            status = 1
        for label in ("qmin", "qmax"):
            key = f"channel_op_error_pct_{label}"
            if key not in figures:
                continue
            print(f"{key} = {figures[key]:.5g}")
            if figures[key] >= OPERATING_POINT_LIMIT_PCT:
                print(f"model: the whole channel's operating point at {label} is not a solution, "
                      f"no comparison printed")
                continue
            try:
                data = load(f"channel_{label}.raw", ["frequency", "i(vsense)"])
                _, transistor_peak, transistor_width = measure.resonance(
                    np.real(data["frequency"]), data["i(vsense)"])
            except MeasurementError as error:
                print(f"error: {error}")
                status = 1
                continue
            ratio = channel.law_ratio.max() if label == "qmin" else channel.idle_ratio()
            model_peak, _, model_width = channel.peak(ratio)
            error_db = 20 * np.log10(model_peak / transistor_peak)
            if label == "qmin":
                print(f"gain_error_db = {abs(error_db):.5g}")
                results["gain_error_db"] = abs(error_db)
            else:
                print(f"qmax_gain_error_db = {abs(error_db):.5g}")
                print(f"qmax_bandwidth_error_pct = {100 * abs(model_width / transistor_width - 1):.5g}")
                results["qmax_gain_error_db"] = abs(error_db)
            print(f"{label}_transistor_peak_db = {20 * np.log10(transistor_peak):.5g}")
            print(f"{label}_model_peak_db = {20 * np.log10(model_peak):.5g}")

    with open(os.path.join(folder(), "model.json"), "w") as handle:
        json.dump(results, handle, indent=1)
    print(f"model: wrote model.json after {time.time() - started:.0f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
