#!/usr/bin/env python3
# ============================================================================
# model_bench.py   Model parameters, trim search and transistor checks
# ============================================================================

import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fine_gain  # noqa: E402
import ramp_skew  # noqa: E402
from convresults import read_results  # noqa: E402

CODES = 64
SKEWS_PS = (50.0, -50.0)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# the ends and quarters of the trim code range
TRIM_CODES = (0, 16, 32, 47, 63)

MODEL = ["model/plusargs_pkg.sv", "model/almtic_clocks.sv", "model/almtic_model.sv"]
MODEL_SOURCES = MODEL + ["model/trim_search.sv", "model/search_top.sv"]
IMAGE_SOURCES = MODEL + ["model/image_top.sv"]


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def compose(deck, folder, header, netlist, root, replace=()):
    """Write a deck into its own run folder with the corner's header and cells.

    Each (old, new) in replace must match exactly once.
    """
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(root, deck)) as stream:
        lines = stream.read().split("\n")
    body = "\n".join(lines[1:])

    # the bench's own fixtures go in whole, so that their probes are renamed too
    def fixture(match):
        with open(os.path.join(root, "bench", match.group(1))) as stream:
            return stream.read()
    body = re.sub(r"(?m)^\.include \$ROOT/bench/(\S+)$", fixture, body).replace("$ROOT", root)
    # the extracted sampler names its inner nets with an underscore
    with open(netlist) as stream:
        sampler = re.search(r"(?ms)^\.subckt sampler\b.*?^\.ends", stream.read())
        if sampler and re.search(r"\bxs1p_g\b", sampler.group(0)):
            body = re.sub(r"\bxsampler\.(xs[12][pn])\.(\w+)", r"xsampler.\1_\2", body)
    for old, new in replace:
        if body.count(old) != 1:
            raise BenchError(f"{deck}: '{old}' found {body.count(old)} times")
        body = body.replace(old, new)
    text = f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}"
    path = os.path.join(folder, os.path.basename(deck))
    with open(path, "w") as stream:
        stream.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                     "set ngbehavior=hsa\n")
    return path


def ngspice(path):
    folder = os.path.dirname(path)
    log = os.path.join(folder, "run.log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=folder,
                              stdout=stream, stderr=subprocess.STDOUT)
    with open(log) as stream:
        text = stream.read()
    if done.returncode != 0:
        raise BenchError(f"ngspice failed on {path}, see {log}")
    if re.search(r"(?mi)^\s*error\b|simulation\(s\) aborted|doAnalyses: TRAN", text):
        raise BenchError(f"ngspice reported an error in {log}")
    return text


def figure(text, name, where):
    found = re.findall(rf"(?m)^{name}\s*=\s*({NUMBER})\s*$", text)
    if len(found) != 1:
        raise BenchError(f"{where}: {name} printed {len(found)} times")
    return float(found[0])


# ----------------------------------------------------------------------------
# Trim DAC DC run
# ----------------------------------------------------------------------------

def read_vctrl(path):
    """{code: (vctrl1, vctrl2, tap1, tap2)} for all 64 codes."""
    table = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue
            if fields[0] != "vctrl" or len(fields) != 6:
                raise BenchError(f"{path} line {number} not understood: {line.strip()}")
            try:
                code = int(fields[1])
                values = tuple(float(v) for v in fields[2:])
            except ValueError:
                raise BenchError(f"{path} line {number} has a bad number: {line.strip()}")
            if not all(map(math.isfinite, values)) or not 0 <= code < CODES or code in table:
                raise BenchError(f"{path} line {number} is out of range or repeated")
            table[code] = values
    if sorted(table) != list(range(CODES)):
        raise BenchError(f"{path}: codes {sorted(set(range(CODES)) - set(table))} missing")
    return table


# ----------------------------------------------------------------------------
# Sampling instant against Vctrl
# ----------------------------------------------------------------------------

def instant(vctrl, t0, ramp, rc, vth):
    """Channel 2 instant in ps: a ramp term plus an RC term in 1/Vov."""
    return t0 + ramp*np.asarray(vctrl) + rc/(np.asarray(vctrl) - vth)


def threshold(ron):
    """Vctrl at which the switch's gate-source reaches its threshold.

    ron holds (Ron, gate-source, Vctrl) of the tracking switch. 1/Ron =
    beta (Vgs - Vth) gives Vth, and a straight line of Vgs against Vctrl
    carries it over to Vctrl.
    """
    ron = np.asarray(ron, float)
    if ron.ndim != 2 or ron.shape[0] < 2 or ron.shape[1] != 3:
        raise BenchError("the threshold needs Ron at two Vctrl values or more")
    resistance, gate, control = ron.T
    if np.any(resistance <= 0) or len(set(control.round(6))) != len(control):
        raise BenchError("Ron is not positive or Vctrl repeats")
    beta, intercept = np.polyfit(gate, 1/resistance, 1)
    if beta <= 0:
        raise BenchError("Ron does not fall with the gate-source voltage")
    slope, offset = np.polyfit(control, gate, 1)
    if slope <= 0:
        raise BenchError("the gate-source voltage does not rise with Vctrl")
    return (-intercept/beta - offset)/slope


def fit_instant(vctrl, shift, vth):
    """Least-squares fit of instant() through the sampler points at the switch's threshold.

    The threshold is not fitted: fitted freely at tt it ran off to large
    negative values, where the RC term turns into a parabola that is no
    longer the switch's. A threshold within 0.1 V of the lowest Vctrl is
    refused, because the RC term would then bend inside the window.
    """
    vctrl = np.asarray(vctrl, float)
    shift = np.asarray(shift, float)
    if len(vctrl) < 5 or len(set(vctrl.round(6))) != len(vctrl):
        raise BenchError("the fit needs five distinct Vctrl values")
    if not vth < vctrl.min() - 0.1:
        raise BenchError(f"threshold {vth:.3f} V is not 0.1 V below the lowest Vctrl")
    basis = np.column_stack([np.ones_like(vctrl), vctrl, 1/(vctrl - vth)])
    terms, _, _, _ = np.linalg.lstsq(basis, shift, rcond=None)
    error = basis @ terms - shift
    t0, ramp, rc = terms
    return {"instant_t0_ps": t0, "instant_ramp_ps_per_v": ramp, "instant_rc_ps_v": rc,
            "instant_vth_v": vth, "fit_rms_ps": math.sqrt(np.mean(error**2)),
            "fit_residual_ps": float(np.max(np.abs(error)))}


# A quarter of the string's 4 mV step: a trim DAC whose Vctrl2 spans less over
# the sampler's five codes does not move channel 2 with the code.
FLAT_V = 1e-3


def characterise(vctrl, shift, ron):
    """The instant's terms from the sampler points, or a flat instant.

    Where Vctrl2 does not move with the code, neither the threshold nor the
    slope of the instant can be found, and the model gets the instant that
    the transistors gave: the mean shift at every code, ramp and RC terms
    zero. The routine then sees no response, and the bench goes on to the
    residual runs, so that such a trim path fails a residual row instead of
    stopping the bench.
    """
    vctrl = np.asarray(vctrl, float)
    shift = np.asarray(shift, float)
    if len(vctrl) and np.ptp(vctrl) < FLAT_V:
        error = shift - shift.mean()
        return {"instant_t0_ps": float(shift.mean()), "instant_ramp_ps_per_v": 0.0,
                "instant_rc_ps_v": 0.0, "instant_vth_v": 0.0,
                "fit_rms_ps": math.sqrt(np.mean(error**2)),
                "fit_residual_ps": float(np.max(np.abs(error)))}, True
    return fit_instant(vctrl, shift, threshold(ron)), False


def ron_points(path):
    """[(Ron, gate-source, Vctrl)] of the channel 2 p switch at each code of the Ron run."""
    ron = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(v) for v in fields[1:]]
            except ValueError:
                raise BenchError(f"{path} line {number} has a bad number: {line.strip()}")
            if not all(map(math.isfinite, values)):
                raise BenchError(f"{path} line {number} is not finite: {line.strip()}")
            if fields[0] != "ron" or len(values) != 4 or int(values[0]) in ron:
                raise BenchError(f"{path} line {number} not understood: {line.strip()}")
            ron[int(values[0])] = tuple(values[1:])
    points = list(range(len(TRIM_CODES)))
    if sorted(ron) != points:
        raise BenchError(f"{path}: each code needs its Ron run")
    return [ron[point] for point in points]


def sweep_curve(path):
    """(instant function, 64 transistor shifts in ps) of the sweep's held.txt."""
    try:
        cal, _, ch2, _ = ramp_skew.parse(path)
        measure, pedestal1, reference = ramp_skew.calibration(cal)
        shift, _ = ramp_skew.trim_curve(ch2, measure, pedestal1, reference)
    except ramp_skew.InputError as error:
        raise BenchError(f"sweep: {error}")
    return measure, shift


# ----------------------------------------------------------------------------
# Skew left at the searched codes
# ----------------------------------------------------------------------------

def residuals(path, measure):
    """{(code, skew): skew left in ps} from the residual runs of the sweep.

    Channel 2's instant is taken against channel 1 at the same code, each
    with its own pedestal.
    """
    runs = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue
            if fields[0] != "res" or len(fields) != 6:
                raise BenchError(f"{path} line {number} not understood: {line.strip()}")
            try:
                code, skew, channel, direction, held = (float(v) for v in fields[1:])
            except ValueError:
                raise BenchError(f"{path} line {number} has a bad number: {line.strip()}")
            key = (int(code), skew)
            slot = (int(channel), direction > 0)
            if slot in runs.setdefault(key, {}):
                raise BenchError(f"{path} line {number} repeats a run")
            runs[key][slot] = held
    found = {}
    for key, held in runs.items():
        if len(held) != 4:
            raise BenchError(f"{path}: code {key[0]} lacks a ramp")
        pedestal1 = 0.5*(held[(1, True)] + held[(1, False)])
        pedestal2 = 0.5*(held[(2, True)] + held[(2, False)])
        found[key] = float(measure(held[(2, True)] - pedestal2 + pedestal1)
                           - measure(held[(1, True)]))
    return found


def agreement(model_shift, transistor_shift):
    model_shift = np.asarray(model_shift, float)
    transistor_shift = np.asarray(transistor_shift, float)
    if model_shift.shape != (CODES,) or transistor_shift.shape != (CODES,):
        raise BenchError("agreement needs 64 codes of each")
    return float(np.max(np.abs(model_shift - transistor_shift)))


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

PARAMETERS = ["gain_lsb_per_v", "offset_lsb", "noise_v_rms", "instant_t0_ps",
              "instant_ramp_ps_per_v", "instant_rc_ps_v", "instant_vth_v", "vctrl1_v"]


def write_params(path, values, vctrl2, corner):
    missing = [name for name in PARAMETERS if name not in values]
    if missing or len(vctrl2) != CODES:
        raise BenchError(f"parameters missing: {missing or 'vctrl2 table'}")
    with open(path, "w") as stream:
        stream.write(f"# Almtic model parameters at {corner}, written by scripts/model_bench.py\n")
        stream.write("# from block simulations of this run\n")
        for name in PARAMETERS:
            stream.write(f"{name:<24}{values[name]:.9g}\n")
        for code, level in enumerate(vctrl2):
            stream.write(f"vctrl2_v_{code:02d}{'':<13}{level:.9g}\n")


# ----------------------------------------------------------------------------
# Gain and offset of one channel
# ----------------------------------------------------------------------------

def channel_gain(results, values):
    """(gain in LSB/V, offset in LSB) of channel 1 from its two conversions.

    The offset is the fine code at zero input less 511, so a code reads
    floor(512 + gain v + offset).
    """
    codes = [code for _, channel, code in sorted(results) if channel == 1]
    if len(codes) < 2:
        raise BenchError(f"channel 1 gave {len(codes)} results, 2 needed")
    fine_a = fine_gain.fine_code(codes[0], values["top1p_a"] - values["top1n_a"])
    fine_b = fine_gain.fine_code(codes[1], values["top1p_b"] - values["top1n_b"])
    level_a = values["inp_a"] - values["inn_a"]
    level_b = values["inp_b"] - values["inn_b"]
    gain = fine_gain.channel_gain(fine_a, fine_b, level_a, level_b)/fine_gain.LSB
    return gain, fine_a - gain*level_a - 511


# ----------------------------------------------------------------------------
# Logic simulations of the model
# ----------------------------------------------------------------------------

def icarus(sources, top, folder, root):
    binary = os.path.join(folder, f"{top}.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", binary]
                          + [os.path.join(root, source) for source in sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on {top}: {done.stderr.strip()}")
    return binary


def vvp(binary, arguments, folder):
    done = subprocess.run(["vvp", "-n", binary] + arguments, cwd=folder,
                          capture_output=True, text=True)
    if done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR)", done.stdout):
        raise BenchError(f"{os.path.basename(binary)} failed: {done.stdout[-400:]}{done.stderr[-400:]}")
    return done.stdout


def search(binary, params, skew, folder):
    text = vvp(binary, [f"+params={params}", f"+skew_ps={skew:g}"], folder)
    code = re.findall(r"(?m)^code\s*=\s*(\d+)\s*$", text)
    status = re.findall(r"(?m)^status\s*=\s*(\w+)\s*$", text)
    shift = re.findall(rf"(?m)^shift_ps\s*=\s*({NUMBER})\s*$", text)
    if len(code) != 1 or len(status) != 1 or len(shift) != 1:
        raise BenchError(f"search at {skew:g} ps printed no single code, status and shift")
    if not 0 <= int(code[0]) < CODES:
        raise BenchError(f"search at {skew:g} ps gave code {code[0]}")
    return int(code[0]), status[0], float(shift[0])


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def main():
    env = environment()
    root = os.getcwd()
    run = env["SIGNOFF_DIR"]
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    values = {}

    # trim DAC DC run
    deck = compose("bench/trimdc.sp", os.path.join(run, "trimdc"), header, netlist, root)
    ngspice(deck)
    table = read_vctrl(os.path.join(run, "trimdc", "vctrl.txt"))
    vctrl2 = [table[code][1] for code in range(CODES)]
    values["vctrl1_v"] = table[CODES // 2][0]
    ref_tap = table[CODES // 2][2]

    # transistor trim path at all 64 codes: the agreement row's curve, and
    # the sampler points of the model at five of them
    off = [(".csparam ron_runs = 1", ".csparam ron_runs = 0"),
           (".csparam stress_runs = 1", ".csparam stress_runs = 0")]
    folder = os.path.join(run, "sweep")
    ngspice(compose("bench/trim.sp", folder, header, netlist, root, off))
    measure, transistor_shift = sweep_curve(os.path.join(folder, "held.txt"))
    vctrl = [vctrl2[code] for code in TRIM_CODES]
    shift = [transistor_shift[code] for code in TRIM_CODES]

    # Ron of the switch at the same five codes, for its threshold
    folder = os.path.join(run, "sampler")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "codes.spice"), "w") as stream:
        for index, code in enumerate(TRIM_CODES):
            stream.write(f".csparam code_{index} = {code}\n")
    ngspice(compose("bench/model_sampler.sp", folder, header, netlist, root))
    ron = ron_points(os.path.join(folder, "held.txt"))
    fit, flat = characterise(vctrl, shift, ron)
    if flat:
        print(f"the trim DAC's Vctrl2 spans {1e3*np.ptp(vctrl):.3f} mV over codes "
              f"{', '.join(map(str, TRIM_CODES))}: the model's instant is flat")
    values.update(fit)

    # gain and offset of channel 1's blocks
    folder = os.path.join(run, "gain")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "taps.spice"), "w") as stream:
        stream.write(f".param ref_tap = {ref_tap:.9g}\n")
    text = ngspice(compose("bench/model_gain.sp", folder, header, netlist, root))
    levels = {name: figure(text, name, "model_gain")
              for name in ("top1p_a", "top1n_a", "top1p_b", "top1n_b", "inp_a", "inn_a", "inp_b", "inn_b")}
    results = read_results(os.path.join(folder, "codes.vcd"), channels=(1,))
    values["gain_lsb_per_v"], values["offset_lsb"] = channel_gain(results, levels)

    # noise estimates from .noise, in quadrature as the converter benches add them
    sampler_uv = figure(ngspice(compose("bench/noise_sampler.sp", os.path.join(run, "noise_sampler"),
                                        header, netlist, root)), "sampler_uv", "noise_sampler")
    comparator_uv = figure(ngspice(compose("bench/noise_comp.sp", os.path.join(run, "noise_comp"),
                                           header, netlist, root)), "comparator_uv", "noise_comp")
    values["noise_v_rms"] = 1e-6*math.sqrt(2*sampler_uv**2 + comparator_uv**2)

    params = os.path.join(run, "model.params")
    write_params(params, values, vctrl2, env["SIGNOFF_CORNER"])
    model_shift = instant(vctrl2, fit["instant_t0_ps"], fit["instant_ramp_ps_per_v"],
                          fit["instant_rc_ps_v"], fit["instant_vth_v"])

    # production search on the model
    folder = os.path.join(run, "search")
    os.makedirs(folder, exist_ok=True)
    binary = icarus(MODEL_SOURCES, "search_top", folder, root)
    searches = {skew: search(binary, params, skew, folder) for skew in SKEWS_PS}

    # each searched code with its skew on the transistors, against the
    # sweep's calibration: same deck, corner and sample, so the same ramps
    replace = off + [("while i < 6", "while i < 0"), ("while run < 66", "while run < 0")]
    for letter, skew in zip("ab", SKEWS_PS):
        replace += [(f".csparam residual_code_{letter} = -1",
                     f".csparam residual_code_{letter} = {searches[skew][0]}"),
                    (f".csparam residual_skew_{letter} = 0",
                     f".csparam residual_skew_{letter} = {skew:g}")]
    folder = os.path.join(run, "residual")
    ngspice(compose("bench/trim.sp", folder, header, netlist, root, replace))
    left = residuals(os.path.join(folder, "residual.txt"), measure)

    # image of the model with the larger residual
    residual = {skew: left.get((searches[skew][0], skew)) for skew in SKEWS_PS}
    if any(value is None for value in residual.values()):
        raise BenchError("a searched code has no residual run")
    worst = max(residual.values(), key=abs)
    folder = os.path.join(run, "image")
    os.makedirs(folder, exist_ok=True)
    binary = icarus(IMAGE_SOURCES, "image_top", folder, root)
    codes = os.path.join(folder, "codes.txt")
    vvp(binary, [f"+params={params}", f"+residual_ps={worst:.6g}", "+gain_mismatch=0.0015",
                 f"+out={codes}"], folder)
    done = subprocess.run([sys.executable, os.path.join(root, "scripts", "image.py"), codes],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"image.py failed: {done.stderr.strip()}")
    image = figure(done.stdout, "image_dbc", "image.py")

    # figures
    for skew in SKEWS_PS:
        code, status, shift = searches[skew]
        print(f"search at {skew:+g} ps: code {code}, status {status}, model residual {shift:.3f} ps")
    print(f"fit_rms_ps = {fit['fit_rms_ps']:.4f}")
    print(f"fit_residual_ps = {fit['fit_residual_ps']:.4f}")
    print(f"instant_vth_v = {fit['instant_vth_v']:.4f}")
    print(f"gain_lsb_per_v = {values['gain_lsb_per_v']:.4f}")
    print(f"offset_lsb = {values['offset_lsb']:.4f}")
    print(f"noise_uv = {1e6*values['noise_v_rms']:.2f}")
    print(f"code_plus50 = {searches[50.0][0]}")
    print(f"code_minus50 = {searches[-50.0][0]}")
    print(f"residual_plus50_ps = {residual[50.0]:.4f}")
    print(f"residual_minus50_ps = {residual[-50.0]:.4f}")
    print(f"agreement_ps = {agreement(model_shift, transistor_shift):.4f}")
    print(f"image_dbc = {image:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
