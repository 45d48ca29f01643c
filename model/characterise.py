#!/usr/bin/env python3
"""negpump model at one corner: block parameters from ngspice, the model's figures, and its wake against the transistors'."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
N_STAGES = 3
F_CLK = 20e6
T_EN_NS = 200.5
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# sub-pump outputs held at two points of the range they work over (one sub-pump's share of VNEG)
PUMP_POINTS = (-1.0, -2.6)

PUMP_DECK = """* sub-pumps A and B at 20 MHz, outputs held at {v1} V and {v2} V
.options klu
Xck clk vccd vdda 0 ck_h lvlup
{pairs}
Vdda vdda_s 0 pwl(0 0 100n {{vdd}})
Rdda vdda_s vdda 1
Vccd vccd_s 0 pwl(0 0 100n {{vccd}})
Rccd vccd_s vccd 1
Vclk clk_s 0 pulse(0 {{vccd}} 110n 1n 1n 24n 50n)
Rclk clk_s clk 50
Vpen pen 0 pwl(0 0 300n 0 301n {{vdd}})
.control
set num_threads=1
tran 0.25n 1.3u 0 1n uic
{measures}
.endc
.end
"""

PUMP_PAIR = """Xclk{k} ck_h vdda pen pen vdda 0 pa1{k} pa2{k} ba1{k} ba2{k} pb1{k} pb2{k} bb1{k} bb2{k} clkgen
Xa{k} 0 oa{k} pa1{k} pa2{k} ba1{k} ba2{k} vdda 0 subpump
Xb{k} 0 ob{k} pb1{k} pb2{k} bb1{k} bb2{k} vdda 0 subpump
Ca{k} oa{k} 0 100p
Cb{k} ob{k} 0 100p
Vha{k} ha{k} 0 pwl(0 0 100n {v})
Vhb{k} hb{k} 0 pwl(0 0 100n {v})
Rha{k} oa{k} ha{k} 1k
Rhb{k} ob{k} hb{k} 1k
"""

PUMP_MEASURE = """meas tran i_{s}{k} avg i(vh{s}{k}) from=0.8u to=1.3u
meas tran v_{s}{k} avg v(o{s}{k}) from=0.8u to=1.3u
echo "i_{s}{k} = $&i_{s}{k}"
echo "v_{s}{k} = $&v_{s}{k}"
"""

DIVIDER_DECK = """* divider trips and load on VNEG
Xdiv vref vdda 0 0 tapw taps tapd vneg vdda 0 divider
Vdda vdda 0 {vdd}
Vref vref 0 1.2
Vneg vneg 0 -5
.control
set num_threads=1
dc Vneg -6 0 0.05
meas dc trip_w when v(tapw)=0
meas dc trip_s when v(taps)=0
meas dc trip_d when v(tapd)=0
meas dc i_div find i(vneg) at=-5
echo "trip_w = $&trip_w"
echo "trip_s = $&trip_s"
echo "trip_d = $&trip_d"
echo "i_div = $&i_div"
.endc
.end
"""

# offset from a slow ramp down and up (the delay cancels), delay from 20 mV steps each way
COMP_DECK = """* comparator offset and delay, wake tap selected
.options klu
Xcomp inw ins ind vdda 0 0 en vref vdda 0 out refok comp
Vdda vdda_s 0 pwl(0 0 100n {{vdd}})
Rdda vdda_s vdda 1
Vref vref 0 1.2
Ven en 0 pwl(0 0 200n 0 201n {{vdd}})
Vins ins 0 0.2
Vind ind 0 0.2
Vinw inw 0 pwl(0 0.05 1u 0.05 3u -0.05 4u -0.05 6u 0.05 7u 0.05 7.001u -0.02 8u -0.02 8.001u 0.02 9u 0.02)
.control
set num_threads=1
tran 0.5n 9u 0 2n uic
meas tran t_f when v(out)={half} fall=1 from=1u to=4u
meas tran t_r when v(out)={half} rise=1 from=4u to=7u
meas tran v_f find v(inw) at=$&t_f
meas tran v_r find v(inw) at=$&t_r
meas tran d_f when v(out)={half} fall=1 from=7u to=8u
meas tran d_r when v(out)={half} rise=1 from=8u to=9u
echo "v_f = $&v_f"
echo "v_r = $&v_r"
echo "d_f = $&d_f"
echo "d_r = $&d_r"
.endc
.end
"""

# each pull-up with VNEG held at two levels: discharge, lift (comparator low), parallel drive's clamp
PULL_POINTS = {"dis": (-5.0, -0.5), "lift": (-5.0, -2.5), "par": (-2.5, -1.0)}
PULL_DECK = """* discharge, lift and parallel clamp currents into VNEG
.options klu
{instances}
Vdda vdda_s 0 pwl(0 0 100n {{vdd}})
Rdda vdda_s vdda 1
Von on 0 pwl(0 0 300n 0 301n {{vdd}})
.control
set num_threads=1
tran 0.5n 1.5u 0 2n uic
{measures}
.endc
.end
"""

PULL_INSTANCE = """X{name}{k} vn{name}{k} nb{name}{k} gp{name}{k} vn{name}{k} {dis} {par} {lift} 0 vdda 0 discharge
Vn{name}{k} vn{name}{k} 0 pwl(0 0 100n {v})
Rnb{name}{k} nb{name}{k} 0 1g
Cnb{name}{k} nb{name}{k} 0 2p
Cgp{name}{k} gp{name}{k} 0 0.1p
"""


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def spice(name, body, work, limit):
    """Run one deck with the corner's header and netlist; return its echoed figures."""
    deck = work / f"{name}.sp"
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    title, rest = body.split("\n", 1)
    deck.write_text(f"{title}\n{header}\n{netlist}\n{rest}")
    print(f"model: ngspice {deck.name}", flush=True)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(work))
    with open(work / f"{name}.log", "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                  env=env, timeout=limit)
        except subprocess.TimeoutExpired:
            fail(f"{name}: time-out after {limit} s")
    text = (work / f"{name}.log").read_text()
    if done.returncode:
        fail(f"{name}: ngspice exit {done.returncode}")
    if "mismatched XSPICE/co-simulator" in text:
        fail(f"{name}: the sequencer's co-simulation did not load")
    for line in text.splitlines():
        if re.match(r"^\s*Error", line, re.I) or "failed" in line.lower() and "meas" in line.lower():
            fail(f"{name}: {line.strip()}")
    return dict((key, float(value)) for key, value in
                re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M))


def need(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        fail(f"{deck}: no {', '.join(missing)}")
    return [figures[name] for name in names]


def line_through(v1, i1, v2, i2):
    """Open-circuit level and output resistance of a pump from two load points, V = Voc + R I."""
    if abs(i2 - i1) < 1e-9:
        fail("pump: equal currents at both load points")
    r = (v2 - v1) / (i2 - i1)
    return v1 - r * i1, r


def pumps(work, vdda):
    pairs = "".join(PUMP_PAIR.format(k=k, v=v) for k, v in enumerate(PUMP_POINTS, 1))
    measures = "".join(PUMP_MEASURE.format(s=s, k=k) for s in "ab" for k in (1, 2))
    figures = spice("pumps", PUMP_DECK.format(v1=PUMP_POINTS[0], v2=PUMP_POINTS[1], pairs=pairs, measures=measures),
                    work, 1800)
    params = {}
    for side in "ab":
        # current out of VNEG into the pump is the hold source's current
        i1, v1, i2, v2 = need(figures, [f"i_{side}1", f"v_{side}1", f"i_{side}2", f"v_{side}2"], "pumps")
        v_oc, r_out = line_through(v1, -i1, v2, -i2)
        if not (v_oc < 0 and r_out > 0):
            fail(f"pumps: sub-pump {side.upper()} gives Voc {v_oc:.3f} V, R {r_out:.0f} Ohm")
        params[f"voc_{side}"] = v_oc
        params[f"r_{side}"] = r_out
        params[f"alpha_{side}"] = N_STAGES * vdda / -v_oc - 1
        params[f"c_{side}"] = N_STAGES / (F_CLK * r_out)
        params[f"i_{side}_at_2v6"] = -i2
    return params


def divider(work):
    figures = spice("divider", DIVIDER_DECK, work, 600)
    trip_w, trip_s, trip_d, i_div = need(figures, ["trip_w", "trip_s", "trip_d", "i_div"], "divider")
    if not (trip_d < trip_s < trip_w < 0):
        fail(f"divider: trips out of order ({trip_w}, {trip_s}, {trip_d})")
    return {"trip_w": trip_w, "trip_s": trip_s, "trip_d": trip_d, "r_div": (1.2 + 5.0) / abs(i_div)}


def comparator(work, vdda):
    figures = spice("comparator", COMP_DECK.format(half=vdda / 2), work, 600)
    v_f, v_r, d_f, d_r = need(figures, ["v_f", "v_r", "d_f", "d_r"], "comparator")
    delay_f = (d_f - 7.0e-6) * 1e9
    delay_r = (d_r - 8.0e-6) * 1e9
    if not (0 < delay_f < 500 and 0 < delay_r < 500):
        fail(f"comparator: delays {delay_f:.1f} and {delay_r:.1f} ns")
    return {"v_os": (v_f + v_r) / 2, "t_comp": (delay_f + delay_r) / 2}


def pull_ups(work):
    controls = {"dis": ("on", "0", "0"), "lift": ("0", "0", "on"), "par": ("0", "on", "0")}
    instances, measures = "", ""
    for name, points in PULL_POINTS.items():
        dis, par, lift = controls[name]
        for k, v in enumerate(points, 1):
            instances += PULL_INSTANCE.format(name=name, k=k, v=v, dis=dis, par=par, lift=lift)
            measures += (f"meas tran i_{name}{k} avg i(vn{name}{k}) from=1u to=1.5u\n"
                         f"echo \"i_{name}{k} = $&i_{name}{k}\"\n")
    figures = spice("pullups", PULL_DECK.format(instances=instances, measures=measures), work, 900)
    params = {}
    for name, (v_far, v_near) in PULL_POINTS.items():
        i_far, i_near = need(figures, [f"i_{name}1", f"i_{name}2"], "pullups")
        if not (i_far > 0 and i_near > 0):
            fail(f"pullups: {name} current {i_far:.3g} A at {v_far} V, {i_near:.3g} A at {v_near} V")
        params[f"i_{name}"] = i_far
        params[f"g_{name}"] = i_near / -v_near
    return params


def transistor_wake(work):
    """The wake bench itself, stopped once VNEG is 100 mV inside the band."""
    body = (ROOT / "benches/wake.sp").read_text()
    body = "\n".join(line for line in body.splitlines()
                     if not line.lower().startswith(".include") and not line.startswith("set filetype")
                     and not line.startswith("write "))
    cosim = (ROOT / "build/negpump_cosim.sp").read_text()
    # ngspice lowercases the netlist, sim_args included, so a path with capitals loads no simulation (0 inputs,
    # 0 outputs); the sequencer's image is copied into the run folder under a lowercase name
    shutil.copyfile(ROOT / "build/seq_cosim.vvp", work / "seq_cosim")
    seq = (ROOT / "benches/seq_cosim.sp").read_text().replace("$ROOT/build/seq_cosim.vvp", "./seq_cosim")
    if "./seq_cosim" not in seq:
        fail("benches/seq_cosim.sp does not name $ROOT/build/seq_cosim.vvp")
    title, rest = body.split("\n", 1)
    rest = rest.replace(".endc", "wrdata wake_vneg.txt v(vneg)\n.endc", 1)
    figures = spice("wake", f"{title}\n{cosim}\n{seq}\n.param iload=10u\n.save v(vneg)\n{rest}\n", work, 1800)
    if "t_wake_us" not in figures:
        fail("wake: the transistors did not reach -4.75 V")
    return figures["t_wake_us"]


def model_runs(work, params, vdda):
    """Compile the model with the parameters and run its wake and regulation."""
    overrides = {
        "ALPHA_A": params["alpha_a"], "C_A": params["c_a"], "ALPHA_B": params["alpha_b"], "C_B": params["c_b"],
        "TRIP_W": params["trip_w"], "TRIP_S": params["trip_s"], "TRIP_D": params["trip_d"],
        "R_DIV": params["r_div"], "V_OS": params["v_os"], "T_COMP": params["t_comp"],
        "I_DIS": params["i_dis"], "G_DIS": params["g_dis"], "I_LIFT": params["i_lift"],
        "G_LIFT": params["g_lift"], "I_PAR": params["i_par"], "G_PAR": params["g_par"],
    }
    define = ",".join(f".{key}({value:.6g})" for key, value in overrides.items())
    (work / "model_params.json").write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdda": vdda, "params": overrides}, indent=1) + "\n")
    binary = work / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", f"-DNEGPUMP_PARAMS={define}", "-o", str(binary),
                           str(ROOT / "model/negpump_tb.sv"), str(ROOT / "model/negpump.sv"), str(ROOT / "rtl/seq.sv")],
                          capture_output=True, text=True)
    if done.returncode:
        fail(f"iverilog: {done.stderr.strip()}")

    results = {}
    for name, args in (("series", ["+deep=1", "+iload=10e-6"]), ("parallel", ["+deep=0", "+iload=100e-6"]),
                       ("parallel_10u", ["+deep=0", "+iload=10e-6"])):
        run = subprocess.run(["vvp", "-n", str(binary), f"+vdda={vdda}", "+t_end=14000", "+t_from=10000",
                              f"+csv={work / ('model_' + name + '.csv')}"] + args,
                             capture_output=True, text=True, timeout=600)
        if run.returncode:
            fail(f"vvp {name}: exit {run.returncode}")
        figures = dict((key, float(value)) for key, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))
        missing = [key for key in ("wake_us", "vout_min_v", "vout_max_v", "vout_mean_v", "ripple_mv")
                   if key not in figures]
        if missing:
            fail(f"model {name}: no {', '.join(missing)} ({run.stdout.strip()})")
        results[name] = figures
    return results


def main():
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if variable not in os.environ:
            fail(f"{variable} is not set")
    for tool in ("ngspice", "iverilog", "vvp"):
        if not shutil.which(tool):
            fail(f"missing tool: {tool}")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    vdda = float(os.environ["SIGNOFF_VDD"])

    # block parameters at this corner
    params = {}
    params.update(pumps(work, vdda))
    params.update(divider(work))
    params.update(comparator(work, vdda))
    params.update(pull_ups(work))

    # the model, then the transistors' wake
    model = model_runs(work, params, vdda)
    wake_transistors = transistor_wake(work)
    wake_model = model["series"]["wake_us"]

    figures = {
        "wake_err_pct": abs(wake_model - wake_transistors) / wake_transistors * 100,
        "wake_us": wake_model,
        "wake_transistors_us": wake_transistors,
        "series_v": model["series"]["vout_mean_v"],
        "series_min_v": model["series"]["vout_min_v"],
        "series_max_v": model["series"]["vout_max_v"],
        "series_ripple_mv": model["series"]["ripple_mv"],
        "parallel_v": model["parallel"]["vout_mean_v"],
        "parallel_min_v": model["parallel"]["vout_min_v"],
        "parallel_max_v": model["parallel"]["vout_max_v"],
        "parallel_ripple_mv": model["parallel"]["ripple_mv"],
        "parallel_10u_ripple_mv": model["parallel_10u"]["ripple_mv"],
        "wake_shallow_us": model["parallel"]["wake_us"],
        "voc_a_v": params["voc_a"], "voc_b_v": params["voc_b"],
        "r_a_kohm": params["r_a"] / 1e3, "r_b_kohm": params["r_b"] / 1e3,
        "alpha_a": params["alpha_a"], "alpha_b": params["alpha_b"],
        "c_a_pf": params["c_a"] * 1e12, "c_b_pf": params["c_b"] * 1e12,
        "trip_w_v": params["trip_w"], "trip_s_v": params["trip_s"], "trip_d_v": params["trip_d"],
        "r_div_mohm": params["r_div"] / 1e6, "comp_offset_mv": params["v_os"] * 1e3,
        "comp_delay_ns": params["t_comp"],
        "i_dis_ma": params["i_dis"] * 1e3, "i_lift_ua": params["i_lift"] * 1e6, "i_par_ua": params["i_par"] * 1e6,
    }
    for name, value in figures.items():
        if math.isnan(value) or math.isinf(value):
            fail(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
