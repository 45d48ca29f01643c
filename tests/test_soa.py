"""Tests of meas/soa.py on small netlists with waveforms of known answer."""
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "meas"))
import soa  # noqa: E402

CASES = os.path.join(HERE, "cases")
NODES = ["da", "ga", "sa", "wa", "na", "db", "gb", "sb", "wb", "nb"]


def write_raw(path, time, vectors):
    names = ["time"] + [f"v({name})" for name in vectors]
    header = ["Title: soa test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    data = np.vstack([time] + [np.asarray(vectors[name], dtype=float) for name in vectors]).T
    with open(path, "wb") as target:
        target.write(("\n".join(header) + "\nBinary:\n").encode())
        target.write(data.astype("<f8").tobytes())


def run_folder(tmp_path, vectors, time, netlist="soa_pair.sp"):
    shutil.copy(os.path.join(CASES, netlist), tmp_path / "run.sp")
    write_raw(tmp_path / "soa.raw", time, vectors)
    return tmp_path


def quiet(time):
    """Every junction reverse-biased by 0.5 V, every oxide at 0.5 V."""
    vectors = {name: np.zeros_like(time) for name in NODES}
    for name in ("wa", "wb"):
        vectors[name] = np.full_like(time, -0.5)
    for name in ("na", "nb"):
        vectors[name] = np.full_like(time, 0.5)
    return vectors


def figures(folder, capsys):
    assert soa.main(["--dir", str(folder)]) == 0
    out = capsys.readouterr().out
    values = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return float(values["fwd_max_v"]), float(values["gox_max_v"]), out


def test_body_to_source_forward_bias_has_its_value_and_sign(tmp_path, capsys):
    print("soa test: an nfet body 0.25 V above its source, once")
    time = np.linspace(0, 1e-6, 1001)
    vectors = quiet(time)
    vectors["wa"] = np.where((time > 0.4e-6) & (time < 0.5e-6), 0.25, -0.5)
    fwd, gox, out = figures(run_folder(tmp_path, vectors, time), capsys)
    assert fwd == pytest.approx(0.25, abs=1e-3)
    assert "body-source of xa.xmn" in out or "body-drain of xa.xmn" in out
    assert gox == pytest.approx(0.5, abs=1e-3)


def test_reverse_bias_is_negative_not_positive(tmp_path, capsys):
    print("soa test: every junction reverse-biased by 0.7 V gives -0.7 V, not +0.7 V")
    time = np.linspace(0, 1e-6, 101)
    vectors = {name: np.zeros_like(time) for name in NODES}
    for name in ("wa", "wb"):
        vectors[name] = np.full_like(time, -0.7)
    for name in ("na", "nb"):
        vectors[name] = np.full_like(time, 0.7)
    fwd, _, _ = figures(run_folder(tmp_path, vectors, time), capsys)
    assert fwd == pytest.approx(-0.7, abs=1e-6)


def test_pfet_drain_above_well_is_found_with_its_time(tmp_path, capsys):
    print("soa test: a pfet drain 0.4 V above its n-well at 0.7 us")
    time = np.linspace(0, 1e-6, 1001)
    vectors = quiet(time)
    # the pfet's drain is net sb (its pins are s g d n in the cell)
    vectors["sb"] = np.where(np.abs(time - 0.7e-6) < 1e-9, 0.9, 0.0)
    fwd, gox, out = figures(run_folder(tmp_path, vectors, time), capsys)
    assert fwd == pytest.approx(0.4, abs=1e-6)
    assert gox == pytest.approx(0.9, abs=1e-6)
    assert "drain-body of xb.xmp at 0.7000 us" in out


def test_well_diode_to_deep_n_well(tmp_path, capsys):
    print("soa test: a p-well 0.35 V above its deep n-well")
    time = np.linspace(0, 1e-6, 11)
    vectors = quiet(time)
    vectors["wa"] = np.full_like(time, 0.1)
    vectors["na"] = np.full_like(time, -0.35)
    fwd, _, out = figures(run_folder(tmp_path, vectors, time), capsys)
    assert fwd == pytest.approx(0.45, abs=1e-6)
    assert "anode-cathode of xa.xdw" in out


@pytest.mark.parametrize("order", [(5.2, 4.1), (4.1, 5.2)])
def test_largest_oxide_voltage_wins_in_either_order(tmp_path, capsys, order):
    print(f"soa test: gate oxide {order[0]} V on cell a and {order[1]} V on cell b")
    time = np.linspace(0, 1e-6, 101)
    vectors = {name: np.zeros_like(time) for name in NODES}
    vectors["ga"] = order[0] * np.sin(np.pi * time / 1e-6) ** 2
    vectors["gb"] = -order[1] * np.sin(np.pi * time / 1e-6) ** 2
    _, gox, out = figures(run_folder(tmp_path, vectors, time), capsys)
    assert gox == pytest.approx(5.2, abs=1e-6)
    worst = "xa" if order[0] > order[1] else "xb"
    assert f"of {worst}.xm" in out.split("worst gate oxide")[1].splitlines()[0]


@pytest.mark.parametrize("order", [(0.1, 0.2), (0.2, 0.1)])
def test_largest_forward_bias_wins_in_either_order(tmp_path, capsys, order):
    print(f"soa test: forward bias {order[0]} V on cell a and {order[1]} V on cell b")
    time = np.linspace(0, 1e-6, 101)
    vectors = quiet(time)
    vectors["wa"] = np.full_like(time, order[0])
    vectors["wb"] = np.full_like(time, order[1])
    vectors["ga"] = vectors["gb"] = np.full_like(time, 0.0)
    fwd, _, out = figures(run_folder(tmp_path, vectors, time), capsys)
    assert fwd == pytest.approx(0.2, abs=1e-9)
    worst = "xa" if order[0] > order[1] else "xb"
    assert f"of {worst}.xmn" in out


def test_missing_raw_file_fails(tmp_path, capsys):
    print("soa test: no raw file")
    shutil.copy(os.path.join(CASES, "soa_pair.sp"), tmp_path / "run.sp")
    assert soa.main(["--dir", str(tmp_path)]) == 1
    assert "cannot read raw file" in capsys.readouterr().err


def test_truncated_raw_file_fails(tmp_path, capsys):
    print("soa test: a raw file cut short")
    time = np.linspace(0, 1e-6, 101)
    folder = run_folder(tmp_path, quiet(time), time)
    data = (folder / "soa.raw").read_bytes()
    (folder / "soa.raw").write_bytes(data[:-100])
    assert soa.main(["--dir", str(folder)]) == 1
    assert "bytes of data" in capsys.readouterr().err


def test_garbled_raw_header_fails(tmp_path, capsys):
    print("soa test: a raw file that is text")
    shutil.copy(os.path.join(CASES, "soa_pair.sp"), tmp_path / "run.sp")
    (tmp_path / "soa.raw").write_text("Title: nothing\nValues:\n0 0\n")
    assert soa.main(["--dir", str(tmp_path)]) == 1
    assert "not an ngspice binary raw file" in capsys.readouterr().err


def test_node_missing_from_raw_fails(tmp_path, capsys):
    print("soa test: a device node that was not saved")
    time = np.linspace(0, 1e-6, 11)
    vectors = quiet(time)
    del vectors["gb"]
    assert soa.main(["--dir", str(run_folder(tmp_path, vectors, time))]) == 1
    assert "gb" in capsys.readouterr().err


def test_undefined_subcircuit_fails(tmp_path, capsys):
    print("soa test: an instance of a subcircuit with no definition")
    time = np.linspace(0, 1e-6, 11)
    assert soa.main(["--dir", str(run_folder(tmp_path, {"a": time}, time, "soa_unknown.sp"))]) == 1
    assert "missing_cell is not defined" in capsys.readouterr().err


def test_saves_list_inner_nodes(capsys):
    print("soa test: the .save lines of a cell placed as xdut")
    assert soa.main(["saves", "cell", "xdut", os.path.join(CASES, "soa_pair.sp")]) == 0
    out = capsys.readouterr().out
    assert not [line for line in out.splitlines() if line.startswith(".save")]  # every node is a port
    with pytest.raises(soa.SoaError):
        soa.save_lines("nothing", "xdut", [os.path.join(CASES, "soa_pair.sp")])


def test_raw_file_is_removed_after_use(tmp_path, capsys):
    print("soa test: the raw file is deleted once read")
    time = np.linspace(0, 1e-6, 11)
    folder = run_folder(tmp_path, quiet(time), time)
    figures(folder, capsys)
    assert not (folder / "soa.raw").exists()


def test_ngspice_run_end_to_end(tmp_path):
    print("soa test: a real ngspice transient of one nfet whose body is driven 0.2 V above its source")
    deck = tmp_path / "run.sp"
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    if not os.path.exists(models):
        pytest.fail(f"kit models not found: {models}")
    deck.write_text(f"""soa end to end
.lib {models} tt
VG g 0 pulse(0 3 10n 1n 1n 20n 50n)
VB b 0 pwl(0 0 30n 0 31n 0.2 40n 0.2 41n 0)
VD d 0 1
XM d g 0 b sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.options interp
.save v(g) v(b) v(d)
.tran 0.5n 60n
.control
run
meas tran gate_top max v(g)
print gate_top
set filetype=binary
write soa.raw
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr[-2000:]
    result = subprocess.run([sys.executable, os.path.join(HERE, "..", "meas", "soa.py"), "--dir", str(tmp_path)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(values["fwd_max_v"]) == pytest.approx(0.2, abs=2e-3)
    assert float(values["gox_max_v"]) == pytest.approx(3.0, abs=2e-3)


def test_first_definition_of_a_subcircuit_is_the_one_measured(tmp_path, capsys):
    print("soa test: a cell defined twice, as ngspice does the first definition is measured")
    netlist = tmp_path / "run.sp"
    netlist.write_text("* twice\n"
                       ".subckt cell d g s w\n"
                       "XMN d g s w sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5\n"
                       ".ends cell\n"
                       ".subckt cell d g s w\n"
                       "XMN d g s inner sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5\n"
                       ".ends cell\n"
                       "Xa da ga sa wa cell\n"
                       ".end\n")
    time = np.linspace(0, 1e-6, 101)
    vectors = {"da": np.zeros_like(time), "ga": np.zeros_like(time), "sa": np.zeros_like(time),
               "wa": np.full_like(time, 0.2)}
    write_raw(tmp_path / "soa.raw", time, vectors)
    fwd, gox, out = figures(tmp_path, capsys)
    assert fwd == pytest.approx(0.2, abs=1e-3)


def mim_figure(out):
    values = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return float(values["mim_max_v"])


def test_mim_voltage_is_top_to_bottom_with_its_time(tmp_path, capsys):
    print("soa test: 2.0 V on one plate and -3.1 V on the other of xa.xc at 0.3 us")
    time = np.linspace(0, 1e-6, 1001)
    vectors = quiet(time)
    pulse = np.abs(time - 0.3e-6) < 1e-9
    vectors["da"] = np.where(pulse, 2.0, 0.0)
    vectors["sa"] = np.where(pulse, -3.1, 0.0)
    _, _, out = figures(run_folder(tmp_path, vectors, time), capsys)
    assert mim_figure(out) == pytest.approx(5.1, abs=1e-6)
    assert "top-bottom of xa.xc at 0.3000 us" in out


@pytest.mark.parametrize("order", [(4.2, 6.0), (6.0, 4.2)])
def test_largest_mim_voltage_wins_in_either_order(tmp_path, capsys, order):
    print(f"soa test: {order[0]} V across the MIM of cell a and {order[1]} V across that of cell b")
    time = np.linspace(0, 1e-6, 101)
    vectors = quiet(time)
    vectors["da"] = order[0] * np.sin(np.pi * time / 1e-6) ** 2
    vectors["sb"] = order[1] * np.sin(np.pi * time / 1e-6) ** 2
    _, _, out = figures(run_folder(tmp_path, vectors, time), capsys)
    assert mim_figure(out) == pytest.approx(6.0, abs=1e-6)
    worst = "xa" if order[0] > order[1] else "xb"
    assert f"of {worst}.xc" in out.split("worst MIM voltage")[1].splitlines()[0]


def test_mim_with_one_node_fails(tmp_path, capsys):
    print("soa test: a MIM line that names one node")
    (tmp_path / "run.sp").write_text("* garbled mim\n"
                                     "XM d g s w sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5\n"
                                     "XC d sky130_fd_pr__cap_mim_m3_2 W=10 L=10\n"
                                     ".end\n")
    time = np.linspace(0, 1e-6, 11)
    write_raw(tmp_path / "soa.raw", time, {name: np.zeros_like(time) for name in ("d", "g", "s", "w")})
    assert soa.main(["--dir", str(tmp_path)]) == 1
    assert "xc: sky130_fd_pr__cap_mim_m3_2 needs 2 nodes" in capsys.readouterr().err


def test_netlist_without_mim_prints_no_mim_figure(tmp_path, capsys):
    print("soa test: no MIM in the netlist gives no mim_max_v rather than a zero")
    (tmp_path / "run.sp").write_text("* no mim\n"
                                     "XM d g s w sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5\n"
                                     ".end\n")
    time = np.linspace(0, 1e-6, 11)
    write_raw(tmp_path / "soa.raw", time, {name: np.zeros_like(time) for name in ("d", "g", "s", "w")})
    _, _, out = figures(tmp_path, capsys)
    assert not [line for line in out.splitlines() if line.startswith("mim_max_v =")]
    assert "no MIM capacitor" in out
