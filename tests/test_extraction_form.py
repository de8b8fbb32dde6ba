"""Extraction form: the reduction (plutile.pex_reduce) and its check (plutile.checks.extraction_form)."""
import math
import os

import pytest

from plutile import pex_reduce as pr
from plutile.checks import extraction_form as xf

PORTS = ["D", "G", "S", "VSS"]
FINGER = "sg13_lv_nmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u"


def netlist(*body, cell="dut", ports="D G S VSS"):
    return "\n".join([f".subckt {cell} {ports}", *body, f".ends {cell}"]) + "\n"


def reduced(text, keep=(), short=(), ports=PORTS):
    return pr.reduce(pr.parse(text, "dut"), ports, keep, short)[0]


def values(device):
    return {key: pr.number(value, "test") for key, value in device["params"]}


# ---- fingers ----------------------------------------------------------------------
def test_parallel_fingers_become_one_instance_of_the_mean_finger():
    print("three fingers, one with source and drain swapped and one end finger: one instance, m=3")
    out = reduced(netlist(f"X1 D G S VSS {FINGER}",
                          f"X2 S G D VSS {FINGER}",
                          "X3 D G S VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=0.57p ps=6.68u pd=3.38u"))
    assert len(out.devices) == 1
    device = out.devices[0]
    assert device["nodes"] == ["D", "G", "S", "VSS"]
    got = values(device)
    assert got["m"] == 3 and got["w"] == pytest.approx(3e-6) and got["l"] == pytest.approx(0.13e-6)
    assert got["as"] == pytest.approx((0.57 + 0.57 + 1.02) / 3 * 1e-12)
    assert got["ps"] == pytest.approx((3.38 + 3.38 + 6.68) / 3 * 1e-6)
    assert "ng" not in got


def test_fingers_whose_terminals_differ_stay_apart():
    print("a finger with its gate on another net is not merged")
    out = reduced(netlist(f"X1 D G S VSS {FINGER}", f"X2 D S S VSS {FINGER}"))
    assert len(out.devices) == 2 and all(values(d).get("m", 1) == 1 for d in out.devices)


def test_fingers_of_another_width_stay_apart():
    out = reduced(netlist(f"X1 D G S VSS {FINGER}", f"X2 D G S VSS {FINGER}",
                          "X3 D G S VSS sg13_lv_nmos w=2u l=0.13u"))
    assert sorted(values(d).get("m", 1) for d in out.devices) == [1, 2]


def test_a_finger_that_already_has_m_fails():
    with pytest.raises(pr.ReduceError, match="m=2"):
        reduced(netlist(f"X1 D G S VSS {FINGER} m=2", f"X2 D G S VSS {FINGER}"))


# ---- lines it can't judge ------------------------------------------------------------
@pytest.mark.parametrize("line, says", [
    ("Q1 D G S npn13G2", "unknown device line"),
    ("M1 D G S VSS sg13_lv_nmos w=3u l=0.13u", "unknown device line"),
    ("X1 D G S VSS nokit_nmos w=3u l=0.13u", "unknown device 'nokit_nmos'"),
    ("X1 D G S sg13_lv_nmos w=3u l=0.13u", "needs 4 nodes"),
    ("R1 D S 1.2.3", "not a number"),
    ("C1 D S", "two nodes and a value"),
    ("C1 D S -1f", "has value"),
])
def test_a_line_it_cannot_judge_fails(line, says):
    print(f"refused: {line}")
    with pytest.raises(pr.ReduceError, match=says):
        pr.parse(netlist(f"X0 D G S VSS {FINGER}", line), "dut")


def test_a_netlist_without_its_subckt_or_end_fails():
    with pytest.raises(pr.ReduceError, match="no complete .subckt dut"):
        pr.parse(f".subckt dut D G S VSS\nX1 D G S VSS {FINGER}\n", "dut")
    with pytest.raises(pr.ReduceError, match="other than dut"):
        pr.parse(netlist(f"X1 D G S VSS {FINGER}", cell="nokit"), "dut")
    with pytest.raises(pr.ReduceError, match="outside"):
        pr.parse(f"X1 D G S VSS {FINGER}\n" + netlist(f"X1 D G S VSS {FINGER}"), "dut")


def test_missing_and_joined_ports_fail():
    with pytest.raises(pr.ReduceError, match="ports VSS are on no element"):
        reduced(netlist("X1 D G S B sg13_lv_nmos w=3u l=0.13u"))
    with pytest.raises(pr.ReduceError, match="joined by wiring"):
        reduced(netlist(f"X1 D G S VSS {FINGER}", "R1 D S 1"))


def test_the_substrate_goes_to_vss_and_fails_without_it():
    out = reduced(netlist(f"X1 D G S sub! {FINGER}", "C1 D sub! 1f", ports="D G S VSS sub!"))
    assert out.devices[0]["nodes"][3] == "VSS" and out.capacitors[0]["nodes"] == ["D", "VSS"]
    with pytest.raises(pr.ReduceError, match="no VSS port"):
        reduced(netlist(f"X1 D G S sub! {FINGER}", ports="D G S"), ports=["D", "G", "S"])


# ---- wiring ----------------------------------------------------------------------------
def test_kron_reduction_against_a_hand_calculation():
    print("port D, 10 ohm to an inner node a, then 20 ohm and 30 ohm to two devices' drains")
    out = reduced(netlist("X1 t1 G S VSS sg13_lv_nmos w=3u l=0.13u",
                          "X2 t2 S G VSS sg13_lv_nmos w=2u l=0.13u",
                          "R1 D a 10", "R2 a t1 20", "R3 a t2 30"), keep=["D"])
    # eliminating a: g_ij = g_i g_j / (g1 + g2 + g3)
    g = (1 / 10, 1 / 20, 1 / 30)
    total = sum(g)
    expected = sorted([total / (g[0] * g[1]), total / (g[0] * g[2]), total / (g[1] * g[2])])
    print(f"hand: {[round(r, 3) for r in expected]} ohm")
    assert sorted(r["value"] for r in out.resistors) == pytest.approx(expected, rel=1e-9)


def test_wiring_to_merged_fingers_is_lumped_in_parallel():
    out = reduced(netlist(f"X1 da G S VSS {FINGER}", f"X2 db G S VSS {FINGER}",
                          "R1 D da 2", "R2 D db 2", "C1 da VSS 1f", "C2 db VSS 2f"), keep=["D"])
    assert len(out.devices) == 1 and [r["value"] for r in out.resistors] == pytest.approx([1.0])
    drain = out.devices[0]["nodes"][0]
    assert drain != "D" and out.resistors[0]["nodes"] == ["D", drain]
    assert [c["nodes"] for c in out.capacitors] == [["VSS", drain]]
    assert out.capacitors[0]["value"] == pytest.approx(3e-15)


def test_many_anchors_become_a_star_that_keeps_each_resistance():
    print("six rppd of six lengths, each 1 to 6 ohm of wiring from D")
    lines = [f"X{k} t{k} S VSS rppd w=1u l={k + 1}u b=0" for k in range(6)] + [f"R{k} D t{k} {k + 1}" for k in range(6)]
    out = reduced(netlist(*lines, ports="D S VSS"), keep=["*"], ports=["D", "S", "VSS"])
    assert sorted(r["value"] for r in out.resistors) == pytest.approx([1, 2, 3, 4, 5, 6])
    assert all("D" in r["nodes"] for r in out.resistors)


def test_a_net_not_kept_is_joined_and_its_capacitors_summed():
    out = reduced(netlist(f"X1 da G S VSS {FINGER}", f"X2 db G S VSS {FINGER}", "R1 D da 2", "R2 D db 2",
                          "C1 da VSS 1f", "C2 db VSS 2f", "C3 da db 5f"), keep=["*"], short=["D"])
    assert out.resistors == []
    assert [(c["nodes"], c["value"]) for c in out.capacitors] == [(["D", "VSS"], pytest.approx(3e-15))]


def test_a_floating_tie_joins_no_nets():
    print("signoff's 1e15 ohm tie of a floating island to ground")
    out = reduced(netlist(f"X1 D G S VSS {FINGER}", "C1 island D 1f", "Rfloat0 island 0 1e15"))
    assert [r["nodes"] for r in out.leaks] == [["island", "0"]] and out.resistors == []


def test_the_command_writes_a_netlist_and_fails_on_a_garbled_one(tmp_path):
    source, schematic, out = tmp_path / "x.spice", tmp_path / "s.spice", tmp_path / "o.spice"
    schematic.write_text(netlist("M1 D G S VSS sg13_lv_nmos w=6u l=0.13u ng=2"))
    source.write_text(netlist(f"X1 D G S VSS {FINGER}", f"X2 S G D VSS {FINGER}"))
    assert pr.main(["dut", str(source), str(schematic), str(out)]) == 0
    assert "m=2" in out.read_text()
    source.write_text(netlist(f"X1 D G S VSS {FINGER}", "Q1 D G S npn13G2"))
    assert pr.main(["dut", str(source), str(schematic), str(out)]) == 1
    assert pr.main(["dut", str(tmp_path / "missing.spice"), str(schematic), str(out)]) == 1


# ---- the check's comparison ----------------------------------------------------------------
REFERENCE = {"f_hz": 4.75e9, "amplitude_v": 1.5}


@pytest.mark.parametrize("figure", ["f_hz", "amplitude_v"])
@pytest.mark.parametrize("factor, within", [(1.00501, False), (0.99499, False), (1.00499, True), (0.99501, True)])
def test_a_figure_just_past_the_limit_fails(figure, factor, within):
    candidate = dict(REFERENCE, **{figure: REFERENCE[figure] * factor})
    rows, worst = xf.deviations(REFERENCE, candidate)
    print(f"{figure} x {factor}: {worst[3]:+.4f} %")
    assert worst[0] == figure and worst[4] is within
    assert all(row[4] for row in rows if row[0] != figure)


@pytest.mark.parametrize("order", [("f_hz", "amplitude_v"), ("amplitude_v", "f_hz")])
def test_the_worst_is_the_largest_deviation_in_either_order(order):
    small, large = order
    candidate = {small: REFERENCE[small] * 1.003, large: REFERENCE[large] * 0.996}
    rows, worst = xf.deviations(REFERENCE, candidate)
    assert worst[0] == large and worst[3] == pytest.approx(-0.4)


def test_figures_that_differ_or_are_not_numbers_fail():
    with pytest.raises(xf.CheckError, match="figures differ"):
        xf.deviations(REFERENCE, {"f_hz": 4.75e9})
    with pytest.raises(xf.CheckError, match="no usable value"):
        xf.deviations(REFERENCE, dict(REFERENCE, amplitude_v=float("nan")))
    with pytest.raises(xf.CheckError, match="no usable value"):
        xf.deviations(dict(REFERENCE, f_hz=0.0), REFERENCE)


# ---- measurements --------------------------------------------------------------------------------
def sine(f_hz=4.6e9, amplitude=0.75, phase=0.3, step=5e-12, stop=30e-9):
    times = [k * step for k in range(int(stop / step) + 1)]
    return times, [amplitude * math.sin(2 * math.pi * f_hz * t + phase) for t in times]


def test_a_sine_gives_its_frequency_and_amplitude():
    times, wave = sine()
    f, a = xf.measure_tank(times, wave)
    print(f"f {f / 1e9:.6f} GHz, amplitude {a:.6f} V")
    assert f == pytest.approx(4.6e9, rel=1e-6) and a == pytest.approx(0.75, rel=1e-5)


def test_a_record_that_does_not_oscillate_fails():
    times, wave = sine(amplitude=0.0)
    with pytest.raises(xf.CheckError, match="does not oscillate"):
        xf.measure_tank(times, [0.1 + w for w in wave])
    with pytest.raises(xf.CheckError, match="too few points"):
        xf.measure_tank(times[:2], wave[:2])


def test_the_mirror_settling_of_a_first_order_step():
    tau, low, high = 15e-9, 1.3e-3, 3.0e-3
    times = [k * 0.1e-9 for k in range(4001)]
    current = [low if t <= xf.MIRROR_STEP_AT_S else high - (high - low) * math.exp(-(t - xf.MIRROR_STEP_AT_S) / tau)
               for t in times]
    least, full, t90 = xf.measure_mirror(times, current)
    assert least == pytest.approx(low) and full == pytest.approx(high, rel=1e-6)
    assert t90 == pytest.approx(tau * math.log(10), rel=1e-3)
    with pytest.raises(xf.CheckError, match="does not follow"):
        xf.measure_mirror(times, [low] * len(times))


def test_a_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(xf.CheckError, match="no waveform"):
        xf.read_wave(str(tmp_path / "wave.txt"), 2)
    path = tmp_path / "wave.txt"
    path.write_text("time v(d1) v(d2)\n0 1.2 1.2\n5e-12 1.2 garbled\n")
    with pytest.raises(xf.CheckError, match="not numbers"):
        xf.read_wave(str(path), 2)
    path.write_text("time v(d1)\n0 1.2\n")
    with pytest.raises(xf.CheckError, match="expected 3 columns"):
        xf.read_wave(str(path), 2)


# ---- runs of ngspice ---------------------------------------------------------------------------------
def test_a_missing_netlist_or_unknown_cell_fails(tmp_path, capsys):
    assert xf.main(["xpair_x", str(tmp_path / "full.spice"), str(tmp_path / "reduced.spice"),
                    "--workdir", str(tmp_path)]) == 1
    assert "FAIL, no netlist" in capsys.readouterr().out
    with pytest.raises(xf.CheckError, match="no bench for nokit"):
        (tmp_path / "n.spice").write_text("* empty\n")
        xf.figures("nokit", str(tmp_path / "n.spice"), str(tmp_path / "run"))


def test_a_garbled_netlist_fails_in_ngspice(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt xpair_x D1 D2 S VSS\nX1 D1 D2 S VSS nokit_nmos w=3u l=0.13u\n.ends\n")
    with pytest.raises(xf.CheckError, match="ngspice failed"):
        xf.figures("xpair_x", str(bad), str(tmp_path / "run"))


def test_the_tank_frequency_against_a_hand_calculation(tmp_path):
    print("a linear stand-in for the pair: 100 fF across D1 D2, S tied by 1 kohm; the tank rings down")
    added = 100e-15
    dut = tmp_path / "linear.spice"
    dut.write_text(f".subckt xpair_x D1 D2 S VSS\nC1 D1 D2 {added:g}\nR1 S VSS 1k\n.ends\n")
    (times, d1, d2), _, _ = xf.run(xf.pair_deck(str(dut)), str(tmp_path / "run"), 2)
    diff = [a - b for a, b in zip(d1, d2)]
    early = [i for i, t in enumerate(times) if t <= 12e-9]
    f_sim, _ = xf.measure_tank([times[i] for i in early], [diff[i] for i in early], window_s=10e-9)

    # ideal LC, then the damping of R, then the trapezoidal rule at the bench's step
    c_total = xf.tank_capacitance() + added
    w0 = 1 / math.sqrt(xf.L_DIFF_H * c_total)
    q = xf.R_DIFF_OHM * w0 * c_total
    wd = w0 * math.sqrt(1 - 1 / (4 * q * q))
    f_hand = 2 / xf.STEP_S * math.atan(wd * xf.STEP_S / 2) / (2 * math.pi)
    print(f"simulated {f_sim / 1e9:.6f} GHz, hand {f_hand / 1e9:.6f} GHz")
    assert f_sim == pytest.approx(f_hand, rel=2e-4)


def test_parallel_resistors_of_one_size_become_one_instance():
    print("three rppd between the same nets, one of another length")
    out = reduced(netlist(f"X1 D G S VSS {FINGER}", *[f"X{k} S VSS VSS rppd w=1u l=1u b=0" for k in (2, 3, 4)],
                          "X5 S VSS VSS rppd w=1u l=2u b=0"))
    resistors = sorted((values(d).get("m", 1), values(d)["l"]) for d in out.devices if d["model"] == "rppd")
    assert resistors == [(1, pytest.approx(2e-6)), (3, pytest.approx(1e-6))]


def test_a_row_cut_in_two_keeps_the_near_and_the_far_fingers_apart():
    print("four fingers at 1, 2, 3 and 4 ohm from D along one wire, cut in two")
    lines = [f"X{k} t{k} G S VSS {FINGER}" for k in range(4)]
    lines += ["R0 D t0 1", "R1 t0 t1 1", "R2 t1 t2 1", "R3 t2 t3 1"]
    netlist_ = pr.parse(netlist(*lines), "dut")
    out = pr.reduce(netlist_, PORTS, keep=["*"], parts=2)[0]
    assert sorted(values(d)["m"] for d in out.devices) == [2, 2]
    near, far = sorted(out.devices, key=lambda d: d["name"])
    assert near["name"].startswith("X0") and far["name"].startswith("X2")


def test_the_form_option_takes_the_cells_form_and_refuses_another_cell(tmp_path, capsys):
    source, schematic = tmp_path / "x.spice", tmp_path / "s.spice"
    schematic.write_text(netlist("M1 D G S VSS sg13_lv_nmos w=6u l=0.13u ng=2", cell="nokit"))
    source.write_text(netlist(f"X1 D G S VSS {FINGER}", cell="nokit"))
    assert pr.main(["nokit", str(source), str(schematic), str(tmp_path / "o.spice"), "--form"]) == 2
    assert "--form needs a cell of xpair_x" in capsys.readouterr().err
    assert set(pr.FORMS) == {"xpair_x", "capcell", "mirror"}
