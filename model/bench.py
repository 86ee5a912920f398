import dataclasses
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import zoom_model  # noqa: E402

ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|(?i:timestep too small)|simulation\(s\) aborted|no such vector|"
                    r"Unable to open|is not a valid|Undefined parameter|Too (few|many) parameters", re.M)


class BenchError(Exception):
    pass


# SETTINGS
def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise BenchError(f"SIGNOFF_{name} is not set: run this bench through signoff")
    return value


def deck_head(title):
    return f'{title}\n.include "{setting("HEADER")}"\n.include "{setting("NETLIST")}"\n'


# NGSPICE
def ngspice_failure(run_dir, name, text):
    deck = run_dir / f"{name}.sp"
    log = run_dir / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = ERRORS.search(text)
    if done.returncode != 0 or found:
        return text, (found.group(0).strip() if found else f"exit code {done.returncode}")
    return text, None


def run_ngspice(run_dir, name, text):
    log, failure = ngspice_failure(run_dir, name, text)
    if failure:
        raise BenchError(f"ngspice failed on {name}.sp: {failure}; see {run_dir / (name + '.log')}")
    return log


def echoed(log, names, deck):
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
        if len(found) != 1:
            raise BenchError(f"{deck}: {name} printed {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{deck}: {name} = {found[0]} is no number") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{deck}: {name} is not finite")
    return values


def table(path, columns):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < columns:
        raise BenchError(f"{path} holds no data")
    return data


# CDAC
# (label, p2b high, groups selected): "half" samples, the others transfer
CDAC_CODES = [("half", 0, 0), ("none", 1, 0), ("all", 1, 63)] + [(f"g{g}", 1, 1 << g) for g in range(5, -1, -1)]


def cdac_deck():
    # AC at 1 kHz from VREF into the top plates held at VCM: each configuration gives the capacitance it switches
    code_sources = "\n".join(f"Vca{g} ca{g} 0 0\nVcb{g} cb{g} 0 0" for g in range(6))
    runs = []
    for label, p2b, mask in CDAC_CODES:
        lines = [f"alter Vp1b dc = {'0' if p2b else '$&vddc'}", f"alter Vp2b dc = {'$&vddc' if p2b else '0'}"]
        lines += [f"alter Vca{g} dc = {'$&vddc' if mask >> g & 1 else '0'}" for g in range(6)]
        lines += ["ac lin 1 1k 1k",
                  f"let c_{label}_p = abs(imag(i(Vtp)))/(2*pi*1e3)",
                  f"let c_{label}_n = abs(imag(i(Vtn)))/(2*pi*1e3)",
                  f'echo "c_{label}_p = $&c_{label}_p"', f'echo "c_{label}_n = $&c_{label}_n"']
        runs.append("\n".join(lines))
    return deck_head("rouse-zoom model: cdac capacitance of each code group") + f"""
.options method=gear reltol=1e-4
.csparam vddc={{vdd}}
Vavdd avdd 0 {{vdd}}
Vref vref 0 dc 1.2 ac 1
Vinp inp 0 0.6
Vinn inn 0 0.6
* top plates held at VCM: their currents are the switched charge
Vtp topp 0 1.2
Vtn topn 0 1.2
Vp1b p1b 0 0
Vp2b p2b 0 0
Vq q 0 0
Vcal cal 0 0
{code_sources}
Xdac inp inn vref topp topn p1b p2b ca5 ca4 ca3 ca2 ca1 ca0 cb5 cb4 cb3 cb2 cb1 cb0 q cal avdd 0 cdac
.control
set num_threads=1
{chr(10).join(runs)}
.endc
.end
"""


def cdac_figures(run_dir):
    names = [f"c_{label}_{side}" for label, *_ in CDAC_CODES for side in "pn"]
    c = echoed(run_ngspice(run_dir, "cdac", cdac_deck()), names, "cdac.sp")
    groups = range(5, -1, -1)
    cdac_p = tuple(c[f"c_g{g}_p"] for g in groups)
    # N: a selected group leaves VREF
    cdac_n = tuple(c["c_none_n"] - c[f"c_g{g}_n"] for g in groups)
    half_n = c["c_all_n"]
    # consistency: every P group against all of them, and N in both ways
    if abs(sum(cdac_p) - c["c_all_p"]) > 1e-3 * c["c_all_p"] or abs(sum(cdac_n) + half_n - c["c_none_n"]) > 1e-3 * c["c_none_n"]:
        raise BenchError("cdac.sp: the group capacitances do not add up to the whole array")
    if c["c_none_p"] > 1e-3 * c["c_all_p"] or c["c_half_n"] > 1e-3 * c["c_all_p"]:
        raise BenchError("cdac.sp: a top plate carries charge where no plate should switch")
    return {"cdac_p": cdac_p, "cdac_n": cdac_n, "half_p": c["c_half_p"], "half_n": half_n}


# OTAS
def ota_deck(cell, load_um, nodeset, control):
    # integrate configuration (ph2 high); the loop is closed at DC only (1e12 H), broken for AC by 1 F to VCM
    return deck_head(f"rouse-zoom model: {cell} offset, gain, bandwidth, noise and swing") + f"""
.options method=gear reltol=1e-4 rshunt=1e12
Vavdd avdd 0 {{vdd}}
Vcm vcm 0 1.2
* bias from the bias cell as in the converter: an ideal sink on ib pulled the node below ground as the supply rose
Ibias avdd ibias 10u
Xb ibias {"ib ibx" if cell == "ota1" else "ibx ib"} en avdd 0 bias
Rbx ibx avdd 100k
Ven en 0 {{vdd}}
.csparam vddc={{vdd}}
Vph1 ph1 0 0
Vph2 ph2 0 {{vdd}}
XO gp gn outp outn vcm ib en ph1 ph2 avdd 0 {cell}
* load: the integrating capacitor in series with the input side, and the next stage
XLp outp vcm cap_cmim w={load_um}u l={load_um}u
XLn outn vcm cap_cmim w={load_um}u l={load_um}u
* soft clamps (vcm +- 0.5 V, slope 1 at vcm) as in benches/ota1.sp
Bfp fbp 0 V = v(vcm) + 0.5*tanh((v(outp) - v(vcm))/0.5)
Bfn fbn 0 V = v(vcm) + 0.5*tanh((v(outn) - v(vcm))/0.5)
Lfp fbp fn 1e12
Lfn fbn fp 1e12
Cfp fn vcm 1
Cfn fp vcm 1
Vjn gn fn dc 0 ac 0.5
Vjp gp fp dc 0 ac -0.5
* CMFB node at the output CM at DC
Bcm cmd 0 V = (v(outp) + v(outn))/2
Lcm cmd xo.cmfb 1e12
{nodeset}
.control
set num_threads=1
{control}
.endc
.end
"""


OTA_RAMP = """* operating point by raising the supply: a plain op fell to a wrong solution (0.73 V at unity gain, slow_cold, a seed)
dc Vavdd 0 $&vddc {step}
set filetype=ascii
write {cell}_ramp.raw
let last = length(v(outp)) - 1
let vos = v(outp)[last] - v(outn)[last]
let ocm = (v(outp)[last] + v(outn)[last])/2
echo "offset_v = $&vos"
echo "out_cm_v = $&ocm"
"""

OTA_SMALL_SIGNAL = """* every node set to the supply ramp's solution: the analyses below solve their own operating point
op
let vos = v(outp) - v(outn)
echo "op_offset_v = $&vos"
ac dec 20 1 1e9
let a = (v(outp) - v(outn))/(v(gp) - v(gn))
let amag = mag(a)
let adb = db(a)
let a0 = adb[0]
echo "gain_db = $&a0"
meas ac ugf when adb=0 fall=1
echo "gbw_hz = $&ugf"
wrdata {cell}_gain.txt amag
noise v(outp,outn) Vjn dec 20 1 1e9
setplot noise1
wrdata {cell}_onoise.txt onoise_spectrum
dc Vjn -1 1 0.05
let vd = v(outp) - v(outn)
let n = length(vd)
let vlow = vd[0]
let vhigh = vd[n-1]
echo "rail_low_v = $&vlow"
echo "rail_high_v = $&vhigh"
"""


def last_point(raw):
    # ngspice's ascii rawfile: the node voltages at the sweep's last point
    head, _, body = raw.read_text().partition("Values:")
    variables = re.findall(r"^\s*\d+\s+(\S+)\s+(\S+)", head.partition("\nVariables:")[2], re.M)
    words = body.split()
    # each point: its index, then one value a variable
    if not variables or not words or len(words) % (len(variables) + 1):
        raise BenchError(f"{raw} is no rawfile of a sweep")
    last = [float(word) for word in words[-len(variables):]]
    return {name[2:-1]: value for (name, kind), value in zip(variables, last)
            if kind == "voltage" and name.startswith("v(") and name != "v(v-sweep)" and "#" not in name}


def ota_figures(run_dir, cell, load_um):
    # a supply step the DC sweep cannot follow ("timestep too small" at 2.25 or 2.5 V in 6 of 63 runs): finer steps
    for step in (0.05, 0.01, 0.002):
        deck = ota_deck(cell, load_um, "", OTA_RAMP.format(cell=cell, step=step))
        log, failure = ngspice_failure(run_dir, f"{cell}_ramp", deck)
        if not failure:
            break
        (run_dir / f"{cell}_ramp.log").rename(run_dir / f"{cell}_ramp_{step}_stopped.log")
    else:
        raise BenchError(f"ngspice failed on {cell}_ramp.sp at every supply step: {failure}; see {run_dir}")
    ramp = echoed(log, ["offset_v", "out_cm_v"], f"{cell}_ramp.sp")
    if not 1.1 < ramp["out_cm_v"] < 1.3:
        raise BenchError(f"{cell}_ramp.sp: output CM {ramp['out_cm_v']:.3f} V, not at VCM: the operating point is wrong")
    nodes = last_point(run_dir / f"{cell}_ramp.raw")
    nodeset = "\n".join(f".nodeset v({name})={value:.9g}" for name, value in nodes.items())
    log = run_ngspice(run_dir, cell, ota_deck(cell, load_um, nodeset, OTA_SMALL_SIGNAL.format(cell=cell)))
    v = echoed(log, ["op_offset_v", "gain_db", "gbw_hz", "rail_low_v", "rail_high_v"], f"{cell}.sp")
    if abs(v["op_offset_v"] - ramp["offset_v"]) > 1e-5 + 0.01 * abs(ramp["offset_v"]):
        raise BenchError(f"{cell}.sp: the operating point moved from the supply ramp's ({v['op_offset_v']:.4g} V "
                         f"against {ramp['offset_v']:.4g} V)")
    # a railed operating point shows as a lost gain or bandwidth
    if not (60 < v["gain_db"] < 200 and 1e6 < v["gbw_hz"] < 2e8):
        raise BenchError(f"{cell}.sp: gain {v['gain_db']:.1f} dB, GBW {v['gbw_hz']:.3g} Hz: not an operating amplifier")
    gain = table(run_dir / f"{cell}_gain.txt", 2)
    noise = table(run_dir / f"{cell}_onoise.txt", 2)
    if not np.allclose(gain[:, 0], noise[:, 0], rtol=1e-6):
        raise BenchError(f"{cell}: the AC and noise frequency grids differ")
    # input-referred density at 1 MHz: output noise over the open-loop gain
    at = int(np.argmin(np.abs(gain[:, 0] - 1e6)))
    density = (noise[at, 1] / gain[at, 1]) ** 2
    swing = min(abs(v["rail_low_v"]), abs(v["rail_high_v"]))
    if not 0.5 < swing < 2 * float(setting("VDD")):
        raise BenchError(f"{cell}.sp: differential swing {swing:.3f} V is no amplifier's")
    return {"gain": 10 ** (v["gain_db"] / 20), "gbw_hz": v["gbw_hz"], "offset_v": ramp["offset_v"],
            "swing_v": swing, "noise_v2_hz": density}


# LATCHES
PERIOD = 250e-9
# 1 mV steps over 7 sigma of the coarse latch, 8 mV over 5 sigma of the quantizer: both far finer than the margins
# they are held to (37.5 mV of the half-unit shift, the loop's y swing)
SAR_LEVELS = np.round(np.arange(-12e-3, 12e-3 + 1e-9, 1e-3), 6)
QUANTIZER_LEVELS = np.round(np.arange(-100e-3, 100e-3 + 1e-9, 8e-3), 6)


def staircase(levels, centre, sign):
    # one level a cycle, changed in the reset half (the clock is high from 100 ns of each cycle for 125 ns)
    points = [(0.0, centre + sign * levels[0] / 2)]
    for j, level in enumerate(levels[1:], start=1):
        t = j * PERIOD + 100e-9 - 60e-9
        points += [(t, points[-1][1]), (t + 2e-9, centre + sign * level / 2)]
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def sweep(levels):
    return np.concatenate([levels, levels[::-1]])


def latch_deck():
    sar, quantizer = sweep(SAR_LEVELS), sweep(QUANTIZER_LEVELS)
    cycles = max(len(sar), len(quantizer))
    sar = np.concatenate([sar, np.full(cycles - len(sar), sar[-1])])
    quantizer = np.concatenate([quantizer, np.full(cycles - len(quantizer), quantizer[-1])])
    stop = cycles * PERIOD
    return deck_head("rouse-zoom model: trip points of sar_latch and quantizer") + f"""
.options method=gear reltol=1e-4
.subckt driver in out avdd vss
XMn1 mid in vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMp1 mid in avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1
XMn2 out mid vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XMp2 out mid avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1
.ends driver
Vavdd avdd 0 PWL(0 0 20n {{vdd}})
Vdvdd dvdd 0 PWL(0 0 20n {{dvdd}})
* CLOCK
Vclk clks 0 PULSE(0 {{vdd}} 100n 2n 2n 121n {PERIOD:.6g})
Rclk clks clki 1k
Xdclk clki clk avdd 0 driver
Xwclk clk 0 cparasitic c=30f
* SAR LATCH
* inputs through 1 kohm onto 2.6 pF, the floating top plates' size: the kickback stays on them
Vsp sps 0 PWL({staircase(sar, 1.2, 1)})
Vsn sns 0 PWL({staircase(sar, 1.2, -1)})
Rsp sps sp 1k
Rsn sns sn 1k
XCsp sp 0 cap_cmim w=41.6u l=41.6u
XCsn sn 0 cap_cmim w=41.6u l=41.6u
Xsar sp sn clk sarq avdd 0 sar_latch
Xdsar sarq sarq_d dvdd 0 ls_down
Xwsarq sarq 0 cparasitic c=15f
* QUANTIZER
* y1 at zero, y2 stepped
Vy2p y2ps 0 PWL({staircase(quantizer, 1.2, 1)})
Vy2n y2ns 0 PWL({staircase(quantizer, 1.2, -1)})
Ry2p y2ps y2p 1k
Ry2n y2ns y2n 1k
Vy1 y1s 0 1.2
Ry1p y1s y1p 1k
Ry1n y1s y1n 1k
Xq y1p y1n y2p y2n clk qq avdd 0 quantizer
Xdq qq qq_d dvdd 0 ls_down
Xwqq qq 0 cparasitic c=100f
.control
set num_threads=1
save v(clk) v(sarq) v(qq) v(avdd)
* largest step 10 ns: ngspice otherwise takes the 1 ns print step as its largest
tran 10n {stop:.6g} 0 10n
wrdata latches.txt v(sarq) v(qq) v(avdd)
.endc
.end
""", sar, quantizer


def decisions_at(data, cycles):
    # each decision read 80 ns after the clock falls, held by the SR latches
    t = data[:, 0]
    times = np.arange(cycles) * PERIOD + 100e-9 + 125e-9 + 80e-9
    avdd = np.interp(times, t, data[:, 5])
    sar = np.interp(times, t, data[:, 1]) > avdd / 2
    quantizer = np.interp(times, t, data[:, 3]) > avdd / 2
    return sar.astype(int), quantizer.astype(int)


def trip_point(levels, decisions, rising, name):
    # one change in each direction; the trip lies halfway between the two levels around it
    changes = np.flatnonzero(np.diff(decisions) != 0)
    if len(changes) != 1 or decisions[0] == decisions[-1] or decisions[-1] != int(rising):
        raise BenchError(f"latches: {name} did not change its decision once within the sweep")
    j = changes[0]
    return (levels[j] + levels[j + 1]) / 2


def latch_figures(run_dir):
    text, sar, quantizer = latch_deck()
    log, failure = ngspice_failure(run_dir, "latches", text)
    if failure and "too small" in failure.lower():
        # ngspice 45 can stop at a clock edge (tool notes); a smaller largest step is another step sequence
        (run_dir / "latches.log").rename(run_dir / "latches_stopped.log")
        run_ngspice(run_dir, "latches", text.replace("tran 10n", "tran 5n").replace(" 0 10n\n", " 0 5n\n"))
    elif failure:
        raise BenchError(f"ngspice failed on latches.sp: {failure}; see {run_dir / 'latches.log'}")
    data = table(run_dir / "latches.txt", 6)
    cycles = max(len(sar), len(quantizer))
    sar_q, quantizer_q = decisions_at(data, cycles)
    ns, nq = len(SAR_LEVELS), len(QUANTIZER_LEVELS)
    sar_up = trip_point(sar[:ns], sar_q[:ns], True, "sar_latch rising")
    sar_down = trip_point(sar[ns:2 * ns], sar_q[ns:2 * ns], False, "sar_latch falling")
    # rising: the last decision was 0; falling: it was 1
    after0 = trip_point(quantizer[:nq], quantizer_q[:nq], True, "quantizer rising")
    after1 = trip_point(quantizer[nq:2 * nq], quantizer_q[nq:2 * nq], False, "quantizer falling")
    return {"latch_trip_v": (sar_up + sar_down) / 2, "quantizer_trip_after0_v": after0,
            "quantizer_trip_after1_v": after1}


# MODEL
def block_figures(run_dir):
    figures = cdac_figures(run_dir)
    ota1 = ota_figures(run_dir, "ota1", 29.4)
    ota2 = ota_figures(run_dir, "ota2", 14.1)
    figures |= {f"ota1_{key}": value for key, value in ota1.items()}
    figures |= {f"ota2_{key}": value for key, value in ota2.items() if key != "noise_v2_hz"}
    figures |= latch_figures(run_dir)
    # estimates, not simulated: top-plate wiring (zoom_adc's 40 fF at the corner's cap scale) and ota1's input gates
    cap_scale = {"bcs": 0.9, "wcs": 1.1}.get(setting("CAP"), 1.0)
    figures["top_parasitic"] = 40e-15 * cap_scale
    figures["ota1_input_cap"] = 60e-15
    figures["temperature_c"] = float(setting("TEMP"))
    return figures


def print_figure(name, value):
    print(f"{name} = {value:.6g}")


def main():
    start = time.monotonic()
    run_dir = Path(setting("DIR")).resolve()
    figures = block_figures(run_dir)
    blocks = zoom_model.blocks_from_figures(figures)
    result = zoom_model.model_figures(blocks)
    (run_dir / "blocks.json").write_text(json.dumps(dataclasses.asdict(blocks), indent=1) + "\n")
    np.savetxt(run_dir / "inl.txt", np.column_stack([result["inl_vin"], result["inl_curve"]]),
               header="vin_v inl_lsb (model, end-point line)")
    unit = (sum(blocks.cdac_p) + sum(blocks.cdac_n)) / 64
    print_figure("cdac_unit_ff", unit * 1e15)
    print_figure("cdac_half_p_units", blocks.half_p / unit)
    print_figure("cdac_half_n_units", blocks.half_n / unit)
    print_figure("ota1_gain_db", 20 * math.log10(blocks.ota1_gain))
    print_figure("ota1_gbw_mhz", blocks.ota1_gbw_hz / 1e6)
    print_figure("ota1_offset_uv", blocks.ota1_offset_v * 1e6)
    print_figure("ota1_swing_v", blocks.ota1_swing_v)
    print_figure("ota1_noise_nv_rthz", math.sqrt(blocks.ota1_noise_v2_hz) * 1e9)
    print_figure("ota2_gain_db", 20 * math.log10(blocks.ota2_gain))
    print_figure("ota2_gbw_mhz", blocks.ota2_gbw_hz / 1e6)
    print_figure("ota2_offset_uv", blocks.ota2_offset_v * 1e6)
    print_figure("ota2_swing_v", blocks.ota2_swing_v)
    print_figure("latch_trip_mv", blocks.latch_trip_v * 1e3)
    print_figure("quantizer_trip_after0_mv", blocks.quantizer_trip_after0_v * 1e3)
    print_figure("quantizer_trip_after1_mv", blocks.quantizer_trip_after1_v * 1e3)
    print_figure("model_offset_stored_lsb", result["offset_q2"] / 4)
    print_figure("offset_cal_k15_uv", result["offset_k15_uv"])
    print_figure("offset_cal_k16_uv", result["offset_k16_uv"])
    print_figure("offset_cal_uv", abs(result["offset_cal_uv"]))
    print_figure("inl_lsb", result["inl_lsb"])
    print_figure("m_min", result["m_min"])
    print_figure("m_max", result["m_max"])
    print("# noise_uv is an estimate from ota1's .noise and sampling kT/C, not a noise simulation of the clocked loop")
    print_figure("noise_uv", result["noise_uv"])
    print_figure("model_seconds", time.monotonic() - start)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
