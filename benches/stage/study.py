#!/usr/bin/env python3
"""One-stage study of the pump switch well schemes"""
import argparse
import concurrent.futures
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "meas"))
import soa  # noqa: E402

CORNERS = {"tt": ("tt", 3.3, 27), "ss_cold": ("ss", 3.0, -40), "ff_hot": ("ff", 3.6, 85)}
# cells of the first, middle and last switch of each scheme
S0 = ("tx0_first", "tx0_mid", "tx0_last")
SCHEMES = {"s0": S0, "s1": ("tx1",) * 3, "s2": ("tx2",) * 3, "s3": ("tx3",) * 3,
           "s0soft": S0, "s1soft": ("tx1",) * 3, "s3soft": ("tx3",) * 3}
WINDOWS = {"run": [("power-up", 0, 0.3e-6), ("first cycles", 0.3e-6, 1.5e-6), ("steady", 1.5e-6, 2.0e-6),
                   ("common-mode step", 2.0e-6, 2.8e-6)],
           "neg": [("OUT at -5.5 V", 0, 2.8e-6)]}
END = 2.8e-6


# two-capacitor pump: IN, x, y, OUT, with the first, middle and last switch of one scheme
def deck(scheme, corner, case, cb, soft_us=1.0, step_ns=20, rdnw=1, dnw_vss=False, soft_boost=False):
    process, vdd, temp = CORNERS[corner]
    first, middle, last = SCHEMES[scheme]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("study: PDK_ROOT is not set")
    soft = "1" if scheme.endswith("soft") else "0"
    pulsed = scheme.startswith("s3")
    # s3: boosts start 5 ns later, and the refresh pulses fill the gap after the plate's fall
    boost1, boost2, width = ("311n", "336n", "9n") if pulsed else ("306n", "331n", "14n")
    refresh = ("rp2", "rp1", "rp2") if pulsed else ("gc", "gb", "gc")
    step_end = 2.0e-6 + step_ns * 1e-9
    if case == "run":
        ref = f"pwl(0 0 2u 0 {step_end} -2.13)"
        load = "Rload out ins 10k\nCload out ins 20p"
    else:
        ref = "dc 0"
        load = "Vout outs 0 pwl(0 0 100n -5.5)\nRout outs out 1k\nCload out 0 20p"
    return f"""* one-stage study, {scheme}, {corner}, {case}
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {process}
.temp {temp}
.param vdd={vdd}
.include {ROOT}/benches/stage/schemes.sp

* supply ramped in 100 ns, deep n-well fed through rdnw
Vdda vdda 0 pwl(0 0 100n {{vdd}})
Rdnw {"0" if dnw_vss else "vdda"} dnw {rdnw}

* phases from 300 ns: plates idle high and pulse low, boosts nested inside the plate's low
Vph1 ph1 0 pulse(0 1 301n 3n 3n 19n 50n)
Vph2 ph2 0 pulse(0 1 326n 3n 3n 19n 50n)
Vbo1 bo1 0 pulse(0 1 {boost1} 1n 1n {width} 50n)
Vbo2 bo2 0 pulse(0 1 {boost2} 1n 1n {width} 50n)
Vrf1 rf1 0 pulse(0 1 304n 1n 1n 4n 50n)
Vrf2 rf2 0 pulse(0 1 329n 1n 1n 4n 50n)
Br1 r1d 0 v = v(vdda) * v(rf1)
Br2 r2d 0 v = v(vdda) * v(rf2)
Rr1 r1d rp1 50
Rr2 r2d rp2 50
* soft start: plate swing ramped over 1 us
Vamp amp 0 pwl(0 {1 - float(soft)} 300n {1 - float(soft)} {0.3e-6 + soft_us * 1e-6} 1)
Bp1 p1d 0 v = v(vdda) * (1 - v(ph1) * v(amp))
Bp2 p2d 0 v = v(vdda) * (1 - v(ph2) * v(amp))
Bb1 b1d 0 v = v(vdda) * v(bo1){" * v(amp)" if soft_boost else ""}
Bb2 b2d 0 v = v(vdda) * v(bo2){" * v(amp)" if soft_boost else ""}
Rp1 p1d p1 30
Rp2 p2d p2 30
Rb1 b1d b1 50
Rb2 b2d b2 50

* input, and the load: 10 kOhm and 20 pF to the input, or OUT held at -5.5 V through 1 kOhm
Vin ins 0 {ref}
Rin ins in 1
{load}

* stage caps, four 19 x 19 um units
XCxa x p1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XCxb x p1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XCxc x p1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XCxd x p1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XCya y p2 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XCyb y p2 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XCyc y p2 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XCyd y p2 sky130_fd_pr__cap_mim_m3_1 w=19 l=19

* switches: A Z B G R M O
Xa in x b2 ga {refresh[1]} x in dnw 0 {first} cb={cb}
Xb x y b1 gb {refresh[0]} y x dnw 0 {middle} cb={cb}
Xc y out b2 gc {refresh[2]} y out dnw 0 {last} cb={cb}

.control
set num_threads=1
tran 0.1n {END} 0 0.5n uic
meas tran vout_avg avg v(out) from=1.5u to=2.0u
meas tran vin_avg avg v(ins) from=1.5u to=2.0u
let iout = (vout_avg - vin_avg) / 10k
meas tran xlow min v(x) from=1.5u to=2.0u
meas tran ylow min v(y) from=1.5u to=2.0u
print iout
set filetype=binary
write soa.raw
.endc
.end
"""


def run(job):
    scheme, corner, case, cb, base, extra = job
    folder = os.path.join(base, f"{scheme}_cb{cb}_{corner}_{case}")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as target:
        target.write(deck(scheme, corner, case, cb, **extra))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=1200)
    with open(os.path.join(folder, "run.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        return job, None, f"ngspice failed ({result.returncode})"
    values = {}
    for line in result.stdout.splitlines():
        parts = line.replace("=", " = ").split()
        if len(parts) >= 3 and parts[1] == "=" and parts[0] in ("iout", "xlow", "ylow"):
            values[parts[0]] = float(parts[2])
    subcircuits, top = soa.parse(soa.read_netlist(path))
    devices = soa.flatten(subcircuits, top)
    names, data = soa.read_raw(os.path.join(folder, "soa.raw"))
    time = data[soa.vector_index(names)["time"]]
    rows = []
    for label, start, stop in WINDOWS[case]:
        keep = (time >= start) & (time <= stop)
        (fwd, fwd_at), (gox, gox_at), (mim, mim_at) = soa.measure(devices, names, data[:, keep])
        switches = [device for device in devices if device[0].endswith(".xt")]
        (switch_fwd, _), _, _ = soa.measure(switches, names, data[:, keep])
        rows.append((label, fwd, fwd_at, gox, gox_at, mim, mim_at, switch_fwd))
    os.remove(os.path.join(folder, "soa.raw"))
    return job, (values, rows), None


def main():
    parser = argparse.ArgumentParser(description="one-stage study of the well schemes")
    parser.add_argument("--schemes", nargs="+", default=["s0", "s1", "s2"])
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--cb", nargs="+", type=float, default=[7])
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--soft-us", type=float, default=1.0, help="plate swing ramp of the soft-start schemes")
    parser.add_argument("--step-ns", type=float, default=20, help="duration of the common-mode step")
    parser.add_argument("--rdnw", type=float, default=1, help="deep n-well feed resistance, Ohm")
    parser.add_argument("--dnw-vss", action="store_true", help="deep n-well at VSS rather than VDDA")
    parser.add_argument("--soft-boost", action="store_true", help="boost ramped with the plate swing")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "stage"))
    options = parser.parse_args()
    extra = {"soft_us": options.soft_us, "step_ns": options.step_ns, "rdnw": options.rdnw,
             "dnw_vss": options.dnw_vss, "soft_boost": options.soft_boost}
    jobs = [(scheme, corner, case, cb, options.out, extra) for scheme in options.schemes
            for cb in options.cb for corner in options.corners for case in ("run", "neg")]
    failed = 0
    with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
        for job, result, error in pool.map(run, jobs):
            scheme, corner, case, cb = job[:4]
            head = f"{scheme} cb={cb:g} {corner} {case}"
            if error:
                print(f"{head}: {error}")
                failed += 1
                continue
            values, rows = result
            print(f"{head}: iout {-values.get('iout', np.nan) * 1e6:.1f} uA, x low {values.get('xlow', np.nan):.3f} V,"
                  f" y low {values.get('ylow', np.nan):.3f} V")
            for label, fwd, fwd_at, gox, gox_at, mim, mim_at, switch_fwd in rows:
                print(f"  {label:17s} fwd {fwd:6.3f} V ({fwd_at[0]} {fwd_at[1]} {fwd_at[2] * 1e6:.3f} us)"
                      f"  switches {switch_fwd:6.3f} V"
                      f"  gox {gox:5.2f} V ({gox_at[0]} {gox_at[1]})  mim {mim:5.2f} V ({mim_at[0]})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
