import math
from pathlib import Path

import pytest

import study_modules

REPOSITORY = Path(__file__).resolve().parents[2]
CASES = REPOSITORY / "tests" / "cases" / "settling_probe"
POINT = "tt_025C_1v80"
VDD = 1.8
WINDOW_S = 1.5e-9
NOMINAL_S = 200e-12

run = study_modules.load("settling_probe")


def exact_curve(tau, t0, nominal=NOMINAL_S):
    return [(offset, nominal + tau * math.log(t0 / offset)) for offset in run.OFFSETS_S]


# an exact line with a pattern added; the pattern is orthogonal to a line in ln(offset), so it leaves tau alone and
# sets the residual
def curve_with_residual(tau, residual):
    pattern = (1, -1, 0, 0, 0, 0, 0, -1, 1)
    assert len(pattern) == len(run.OFFSETS_S)
    scale = residual * tau / math.sqrt(4 / len(pattern))
    return [(offset, delay + scale * shape) for (offset, delay), shape in zip(exact_curve(tau, 20e-12), pattern)]


def record(end_v, late_s, before_v=0.0, value_s=0.0):
    return {"value_s": value_s, "before_v": before_v, "end_v": end_v, "late_s": late_s}


# the runs of one sweep as the deck writes them, for a latch whose clock-to-Q follows the exact law
def sweep_runs(tau, t0=20e-12, sense=1, latch=0, boundary=-17.6e-12, nominal=NOMINAL_S, window=WINDOW_S):
    old = VDD * (1 - sense) / 2
    new = VDD - old
    side = run.SIDES[latch]
    runs = []

    def one(value, shown):
        taken = (value - boundary) * side > 0
        late = None
        end = new if taken else old
        if taken:
            late = max(nominal + tau * math.log(t0 / abs(value - boundary)), nominal)
            if late > (1 - run.SETTLED) * window:
                late, end = None, VDD / 2 + sense * 0.1
        runs.append(record(end, late, before_v=old, value_s=shown))
        return taken

    new_end, old_end = run.BRACKETS[latch]
    one(new_end, new_end)
    one(old_end, old_end)
    low, high = new_end, old_end
    for _ in range(run.BISECTIONS):
        middle = (low + high) / 2
        if one(middle, middle):
            low = middle
        else:
            high = middle
    middle = (low + high) / 2
    for offset in run.OFFSETS_S:
        one(middle + side * offset, offset)
    return runs


def case_log(tmp_path, name="rise_slower.txt", old=None, new=None, count=1):
    text = (CASES / name).read_text()
    if old is not None:
        assert text.count(old) >= count, old
        text = text.replace(old, new, count)
    path = tmp_path / name
    path.write_text(text)
    return path


def evaluated(path):
    return run.evaluate(run.read_log(path, "case"), "p0.84", POINT)


# fit

@pytest.mark.parametrize("tau, t0", [(20e-12, 15e-12), (1.5e-9, 3e-12), (312e-12, 80e-12)])
def test_clean_exponential_gives_back_tau_and_t0(tau, t0):
    fit = run.check_fit(run.fit_settling(exact_curve(tau, t0), NOMINAL_S), "case")
    assert fit["tau_s"] == pytest.approx(tau, rel=0.01)
    assert fit["t0_s"] == pytest.approx(t0, rel=0.01)
    assert fit["count"] == 9 and fit["rms_s"] < 1e-6 * tau


@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_residual_either_side_of_the_bound(share, passes):
    tau = 20e-12
    fit = run.fit_settling(curve_with_residual(tau, run.RESIDUAL_BOUND * share), NOMINAL_S)
    assert fit["tau_s"] == pytest.approx(tau, rel=1e-6)
    assert fit["rms_s"] / fit["tau_s"] == pytest.approx(run.RESIDUAL_BOUND * share, rel=1e-6)
    if passes:
        run.check_fit(fit, "case")
    else:
        with pytest.raises(run.StudyError, match=f"residual of .* past {run.RESIDUAL_BOUND:g}"):
            run.check_fit(fit, "case")


def test_delay_that_does_not_grow_fails():
    flat = [(offset, NOMINAL_S + 1e-12 * math.log(offset / 1e-16)) for offset in run.OFFSETS_S]
    with pytest.raises(run.StudyError, match="clock-to-Q does not grow as the offset shrinks"):
        run.check_fit(run.fit_settling(flat, NOMINAL_S), "case")


def test_fit_with_too_few_offsets_fails():
    with pytest.raises(run.StudyError, match="2 offsets, fewer than three"):
        run.fit_settling(exact_curve(20e-12, 15e-12)[:2], NOMINAL_S)


def test_offsets_are_quarter_decades_from_1e_16_to_1e_14():
    assert run.OFFSETS_S == pytest.approx([10 ** (-16 + step / 4) for step in range(9)])


# the edge with the larger tau

@pytest.mark.parametrize("rise, fall, worst", [(30e-12, 25e-12, 1), (25e-12, 30e-12, -1)])
def test_larger_tau_is_taken_in_either_order(rise, fall, worst):
    fits = {1: {"tau_s": rise, "t0_s": 1e-12}, -1: {"tau_s": fall, "t0_s": 2e-12}}
    assert run.worst_edge(fits)["sense"] == worst
    assert run.worst_edge(dict(reversed(fits.items())))["sense"] == worst


@pytest.mark.parametrize("name, worst", [("rise_slower.txt", 1), ("fall_slower.txt", -1)])
def test_log_with_unequal_edges_takes_the_slower(name, worst):
    result = evaluated(CASES / name)
    master, slave = result["latches"][0], result["latches"][1]
    assert master["worst"]["sense"] == worst and slave["worst"]["sense"] == worst
    assert master["worst"]["tau_s"] == pytest.approx(30e-12, rel=0.01)
    assert master["edges"][-worst]["fit"]["tau_s"] == pytest.approx(25e-12, rel=0.01)
    assert slave["worst"]["tau_s"] == pytest.approx(28e-12, rel=0.01)
    assert slave["edges"][-worst]["fit"]["tau_s"] == pytest.approx(24e-12, rel=0.01)
    assert master["worst"]["t0_s"] == pytest.approx(20e-12, rel=0.01)
    assert result["exponents"]["high"] == pytest.approx(5e-9 / 30e-12, rel=0.01)
    assert result["exponents"]["low"] == pytest.approx(4e-9 / 28e-12, rel=0.01)


def test_each_latch_counts_its_own_phase():
    exponents = run.mtbf_exponents(1e-9, 2e-9)
    assert (exponents["high"], exponents["low"], exponents["sum"]) == pytest.approx((5, 2, 7))


# one run's outcome, either side of each limit

@pytest.mark.parametrize("end_v, late_s, message", [
    (VDD * 0.9 + 1e-4, 0.3e-9, None),
    (VDD * 0.9 - 1e-4, 0.3e-9, "Q ends at 1.62 V"),
    (VDD * 0.1 - 1e-4, None, None),
    (VDD * 0.1 + 1e-4, None, "Q ends at 0.1801 V"),
    (VDD, 0.9 * WINDOW_S - 1e-12, None),
    (VDD, 0.9 * WINDOW_S + 1e-12, "Q enters the band of its rail at 1.351 ns after the clock, in the last 10%"),
])
def test_outcome_limits(end_v, late_s, message):
    result = run.outcome(record(end_v, late_s), VDD, 1, WINDOW_S, "case")
    if message is None:
        assert result["settled"]
    else:
        assert not result["settled"] and message in result["problem"]
        with pytest.raises(run.StudyError, match="case: unsettled, " + message):
            run.settled(result, "case")


def test_outcome_of_a_falling_edge():
    result = run.outcome(record(0.0, 0.3e-9, before_v=VDD), VDD, -1, WINDOW_S, "case")
    assert result["taken"] and result["settled"] and result["clock_to_q_s"] == pytest.approx(0.3e-9)
    assert not run.outcome(record(VDD, None, before_v=VDD), VDD, -1, WINDOW_S, "case")["taken"]


@pytest.mark.parametrize("run_record, message", [
    (record(VDD, 0.3e-9, before_v=VDD), "Q is at 1.8 V before the clock, not 0 V"),
    (record(VDD, -1e-12), "Q enters the band of its rail 1 ps ahead of the clock's middle"),
    (record(VDD, None), "Q reaches the new level without entering its band after the clock"),
])
def test_impossible_run_fails(run_record, message):
    with pytest.raises(run.StudyError, match=message):
        run.outcome(run_record, VDD, 1, WINDOW_S, "case")


# one sweep

@pytest.mark.parametrize("latch, sense", [(0, 1), (0, -1), (1, 1), (1, -1)])
def test_sweep_gives_back_tau_and_t0(latch, sense):
    runs = sweep_runs(27e-12, t0=12e-12, sense=sense, latch=latch, boundary=93e-12 if latch else -17.6e-12)
    result = run.sweep_result(runs, sense, latch, VDD, WINDOW_S, "case")
    assert result["fit"]["tau_s"] == pytest.approx(27e-12, rel=0.01)
    assert result["fit"]["t0_s"] == pytest.approx(12e-12, rel=0.01)
    assert result["width_s"] == pytest.approx(600e-12 / 2 ** run.BISECTIONS)
    assert result["unsettled"] == []


def test_unsettled_point_fails():
    runs = sweep_runs(27e-12)
    runs[2 + run.BISECTIONS] = {**runs[2 + run.BISECTIONS], "end_v": 1.0, "late_s": None}
    with pytest.raises(run.StudyError, match="D rising master at 1e-16 s: unsettled, Q ends at 1 V"):
        run.sweep_result(runs, 1, 0, VDD, WINDOW_S, "case")


def test_point_that_stays_old_fails():
    runs = sweep_runs(27e-12)
    runs[-1] = {**runs[-1], "end_v": 0.0, "late_s": None}
    with pytest.raises(run.StudyError, match="1e-14 s past the boundary does not store the new level"):
        run.sweep_result(runs, 1, 0, VDD, WINDOW_S, "case")


# the window is set so that the fitted clock-to-Q fills its first nine tenths at a share of the least offset
def window_reaching(share, tau=27e-12, t0=12e-12):
    return (NOMINAL_S + tau * math.log(t0 / (share * run.RESOLVED_SHARE * min(run.OFFSETS_S)))) / (1 - run.SETTLED)


@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_unsettled_probe_either_side_of_the_reach(share, passes):
    window = window_reaching(share)
    runs = sweep_runs(27e-12, t0=12e-12, window=window)
    trial = 25
    runs[1 + trial] = {**runs[1 + trial], "end_v": 1.0, "late_s": None}
    if passes:
        result = run.sweep_result(runs, 1, 0, VDD, window, "case")
        assert result["unsettled"][0] == trial
        assert result["reach_s"] == pytest.approx(0.99 * run.RESOLVED_SHARE * 1e-16, rel=1e-3)
    else:
        with pytest.raises(run.StudyError, match=f"bisection {trial}: unsettled, Q ends at 1 V, and the window "
                                                 f"reaches only 1.01e-17 s"):
            run.sweep_result(runs, 1, 0, VDD, window, "case")


@pytest.mark.parametrize("index, change, message", [
    (0, {"end_v": 0.0, "late_s": None}, "D at -400 ps does not store the new level"),
    (1, {"end_v": VDD, "late_s": 0.3e-9}, "D at 200 ps already stores the new level"),
    (0, {"value_s": -399e-12}, "an end of the bracket is at -399 ps, not -400 ps"),
    (5, {"value_s": 13e-12}, "bisection 4 is at 13 ps, not the bracket's middle 12.5 ps"),
    (-2, {"value_s": 5e-15}, "the run for 5.62e-15 s lies 5e-15 s past the boundary"),
])
def test_bad_bisection_fails(index, change, message):
    runs = sweep_runs(27e-12)
    runs[index] = {**runs[index], **change}
    with pytest.raises(run.StudyError, match=message):
        run.sweep_result(runs, 1, 0, VDD, WINDOW_S, "case")


def test_sweep_cut_short_fails():
    with pytest.raises(run.StudyError, match="40 runs, not the 41 of both ends, 30 bisections and 9 offsets"):
        run.sweep_result(sweep_runs(27e-12)[:-1], 1, 0, VDD, WINDOW_S, "case")


# logs

def test_unsettled_point_in_the_log_fails(tmp_path):
    path = case_log(tmp_path, old="run 32 0.0001 0 1.8 ", new="run 32 0.0001 0 0.9 ")
    with pytest.raises(run.StudyError, match=r"D rising master at 1e-16 s: unsettled, Q ends at 0.9 V"):
        evaluated(path)


def test_late_point_in_the_log_fails(tmp_path):
    path = case_log(tmp_path, old="run 40 0.01 1.8 0 390.023", new="run 40 0.01 1.8 0 1351")
    with pytest.raises(run.StudyError, match="D falling master at 1e-14 s: unsettled, Q enters the band of its rail "
                                             "at 1.351 ns"):
        evaluated(path)


@pytest.mark.parametrize("old, new, message", [
    ("run 33 0.000177828 0 1.8 ", "run 33 0.000177828 0 1.8x ", r"rise_slower.txt:\d+: cannot parse 'run 33 "),
    ("run 33 0.000177828 0 1.8 ", "run 33 0.000177828 0 ", r"cannot parse 'run 33 0.000177828 0 5"),
    ("run 33 0.000177828 0 1.8 ", "run 33 0.000177828 nan 1.8 ", r"cannot parse 'run 33 0.000177828 nan"),
    ("run 33 ", "run 34 ", r"run 34 follows 33 runs"),
    ("sweep 1 1", "sweep 2 1", r"cannot parse 'sweep 2 1'"),
    ("sweep 1 1", "sweep 1 0", r"cannot parse 'sweep 1 0'"),
    ("settle 1.8 1e-09 2.5e-09\n", "", r"cannot parse 'sweep 1 0'"),
    ("sweep -1 0", "doAnalyses: TRAN:  Timestep too small\nsweep -1 0",
     "ngspice reported 'doAnalyses: TRAN:  Timestep too small'"),
    ("sweep -1 0", "Error: RHS \"q_end gt half\" invalid\nsweep -1 0", "ngspice reported 'Error: RHS"),
])
def test_garbled_log_fails(tmp_path, old, new, message):
    with pytest.raises(run.StudyError, match=message):
        evaluated(case_log(tmp_path, old=old, new=new))


def test_failed_measure_is_not_an_error():
    assert "failed!" in (CASES / "rise_slower.txt").read_text()
    evaluated(CASES / "rise_slower.txt")


def test_missing_log_fails(tmp_path):
    with pytest.raises(run.StudyError, match="cannot read .*ngspice.log"):
        run.read_log(tmp_path / "ngspice.log", "case")


def test_log_that_stops_before_the_sweeps_fails(tmp_path):
    path = tmp_path / "ngspice.log"
    path.write_text("\nCircuit: * first flop\n")
    with pytest.raises(run.StudyError, match="holds no settle line"):
        run.read_log(path, "case")


def test_cut_log_fails(tmp_path):
    path = tmp_path / "ngspice.log"
    text = (CASES / "rise_slower.txt").read_text()
    path.write_text(text[:text.index("run 20 ", text.index("sweep -1 1"))])
    with pytest.raises(run.StudyError, match="D falling slave: 20 runs, not the 41"):
        evaluated(path)


def test_missing_sweep_fails(tmp_path):
    path = tmp_path / "ngspice.log"
    text = (CASES / "rise_slower.txt").read_text()
    path.write_text(text[:text.index("sweep -1 1")])
    with pytest.raises(run.StudyError, match="no D falling slave sweep"):
        evaluated(path)


@pytest.mark.parametrize("old, new, message", [
    ("xmp15.msky130_fd_pr__pfet_01v8_hvt[w] = 8.39999999999999974e-07",
     "xmp15.msky130_fd_pr__pfet_01v8_hvt[w] = 8.39999999999999974e-13",
     "XMP15 is 8.4e-07 um wide, not 0.84 um"),
    ("@m.xflop.xmn5.msky130_fd_pr__nfet_01v8_lvt[w] = 4.20000000000000002e-07\n", "",
     "does not print the width of flop XMN5"),
    ("settle 1.8 1e-09", "settle 1.6 1e-09", "the log is for 1.6 V with the clock at 1e-09 s"),
])
def test_wrong_deck_fails(tmp_path, old, new, message):
    with pytest.raises(run.StudyError, match=message):
        evaluated(case_log(tmp_path, old=old, new=new))


# netlists and decks

def test_first_flop_is_copied_by_name():
    devices = run.schematic_devices(run.SCHEMATIC)
    text = run.flop_netlist(devices, "p0.42")
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("XM")}
    assert set(lines) == set(run.CLOCK_DEVICES + run.FLOP_DEVICES) | {"XMP31", "XMN31"}
    assert len(lines) == 4 + 22 + 2
    assert all("w=0.42 " in lines[name] for name in run.FLOP_DEVICES if name.startswith("XMP"))
    assert lines["XMP5"] == " ".join(devices["XMP5"]) and "w=0.64" in lines["XMP6"]
    assert lines["XMP31"] == "XMP31 m2 q1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15"
    assert lines["XMN31"] == "XMN31 m2 q1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
    assert text.splitlines()[0] == ".subckt flop1_p0v42 CLK x VGND VNB VPB VPWR q1"


def test_standard_n_variant_changes_only_the_flop_n_models():
    devices = run.schematic_devices(run.SCHEMATIC)
    drawn = run.flop_netlist(devices, "p0.84").splitlines()
    changed = run.flop_netlist(devices, "p0.84-nfet").splitlines()
    differ = [(a, b) for a, b in zip(drawn, changed) if a != b]
    assert len(differ) == 12
    assert differ[0][1].startswith(".subckt flop1_p0v84_nfet ")
    assert all(b == a.replace("nfet_01v8_lvt", "nfet_01v8") and a.split()[0] in run.FLOP_DEVICES
               for a, b in differ[1:])


def test_drawn_variant_is_the_schematic():
    devices = run.schematic_devices(run.SCHEMATIC)
    drawn = run.flop_netlist(devices, run.DRAWN).splitlines()
    assert all(line == " ".join(devices[line.split()[0]]) for line in drawn if line.split()[0] in run.FLOP_DEVICES)


def test_schematic_without_a_device_fails(tmp_path):
    path = tmp_path / "sync2.spice"
    path.write_text("\n".join(line for line in run.SCHEMATIC.read_text().splitlines()
                              if not line.startswith("XMN13 ")) + "\n")
    with pytest.raises(run.StudyError, match="lacks XMN13"):
        run.flop_netlist(run.schematic_devices(path), "p0.84")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(run.StudyError, match="cannot read the schematic"):
        run.schematic_devices(tmp_path / "absent.spice")


@pytest.mark.parametrize("subject, point, output, stop", [
    ("p1.00", "ss_n40C_1v60", "q1", "2.8e-08"), ("kit", "ss_n40C_1v60", "q", "4.3e-08"),
    ("p0.84", "tt_025C_1v80", "q1", "2.5e-09")])
def test_deck_is_filled(subject, point, output, stop):
    deck = run.settle_deck(subject, point, "netlist.spice")
    lines = deck.splitlines()
    assert lines[0].endswith(f"settling against CLK rising, {point}") and lines[-1] == ".end"
    assert "%" not in deck
    assert ".option scale=1e-6" in lines and "set num_threads=1" in lines
    assert " klu" not in deck and "trtol=1000" in deck
    assert f'" {run.POINTS[point]["process"]}' in deck and f".temp {run.POINTS[point]['temp']}" in lines
    assert f"tran {run.POINTS[point]['step_s']:g} {stop} 0 {run.POINTS[point]['step_s']:g}" in deck
    assert f"meas tran q_end find v({output}) at=" in deck
    assert f'echo "settle {run.POINTS[point]["vdd"]:g} {run.POINTS[point]["clock_s"]:g} {stop}"' in deck
    offsets = next(line.split()[3:] for line in lines if line.startswith("compose offsets values"))
    assert [float(word) for word in offsets] == pytest.approx(run.OFFSETS_S, rel=1e-8)
    assert ("xkit clk d vpwr" in deck) == (subject == "kit")
