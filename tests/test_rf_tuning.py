import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "sizing"))
import rf_tuning  # noqa: E402

# S21, S11, S22, peak, 94 GHz, 77 GHz, K, B1 for each coil form and supply wiring
SWEEPS = {
    ("0", "50p"): "17.5 -20 -12 19.0 18.9 10.3 30 0.0006",
    ("0", "200p"): "17.3 -21 -13 19.1 19.2 10.1 25 0.0007",
    ("1", "50p"): "17.6 -19 -14 19.0 19.0 11.0 12 0.0005",
    ("1", "200p"): "17.4 -22 -11 18.8 18.7 10.0 40 0.0008",
}


def output(order):
    lines = ["Circuit: SPELNA tuning run", "No. of Data Rows : 200"]
    lines += [f"sweep {coil} {wiring} {SWEEPS[(coil, wiring)]}" for coil, wiring in order]
    return "\n".join(lines) + "\n"


def test_worst_of_four_sweeps_in_both_orders():
    forward = rf_tuning.sweep_figures(output(list(SWEEPS)))
    backward = rf_tuning.sweep_figures(output(list(reversed(list(SWEEPS)))))
    for figures in (forward, backward):
        assert figures["s21_min_db"] == 17.3
        assert figures["s11_max_db"] == -19
        assert figures["s22_max_db"] == -11
        assert figures["k_min"] == 12
        assert figures["b1_min"] == 0.0005
    # The 94 and 77 GHz gains come from the series coil form as the tran94 and p1db benches use it
    assert forward["gain_94_db"] == 18.9
    assert forward["gain_77_db"] == 10.3


def test_missing_sweep_fails():
    with pytest.raises(RuntimeError, match="3 of 4"):
        rf_tuning.sweep_figures(output(list(SWEEPS)[:3]))


def test_garbled_sweep_fails():
    text = output(list(SWEEPS)).replace("17.5 -20", "17.5 nan")
    with pytest.raises(RuntimeError, match="not finite"):
        rf_tuning.sweep_figures(text)
    text = output(list(SWEEPS)).replace("17.5 -20", "17.5 -2O")
    with pytest.raises(RuntimeError, match="garbled"):
        rf_tuning.sweep_figures(text)


def corners():
    corner = {"s21_min_db": 17.5, "s11_max_db": -15, "s22_max_db": -12, "s21_peak_db": 19, "gain_94_db": 19,
              "gain_77_db": 10, "k_min": 10, "b1_min": 1e-3, "nf_94_db": 5}
    drive = {"drive_b3_db": 0.5, "drive_b4_db": 0.0}
    return {"slow_hot": dict(corner, nf_94_db=6.0), "tt": dict(corner, s21_min_db=22, nf_94_db=4.5),
            "slow_cold": dict(corner, **drive),
            "fast_cold": dict(corner, s21_min_db=24, s21_peak_db=26, gain_94_db=26, **drive),
            "ff_wcs": dict(corner, s21_min_db=28, s21_peak_db=30, gain_94_db=30),
            "ff_wcs_capacitance": dict(corner, s21_min_db=29, **drive),
            "tt_capacitance": dict(corner, s21_min_db=23), "slow_hot_capacitance": dict(corner),
            "slow_cold_capacitance": dict(corner)}


# Inside every budget the score is the 77 GHz gain at ff_wcs and half the larger base drive there.
INSIDE = 10 + 0.5 * 0.5


def test_score_of_a_design_inside_every_budget():
    assert rf_tuning.score(corners()) == pytest.approx(INSIDE)


def test_score_follows_the_gain_and_the_larger_drive_at_ff_wcs():
    figures = corners()
    figures["ff_wcs_capacitance"]["gain_77_db"] = 15
    assert rf_tuning.score(figures) == pytest.approx(15.25)
    for drives in ((3.0, 1.0), (1.0, 3.0)):
        figures = corners()
        figures["ff_wcs_capacitance"].update(drive_b3_db=drives[0], drive_b4_db=drives[1])
        assert rf_tuning.score(figures) == pytest.approx(10 + 1.5)


def test_score_counts_each_miss_with_its_sign():
    figures = corners()
    figures["slow_hot"]["s21_min_db"] = 17.0
    assert rf_tuning.score(figures) == pytest.approx(INSIDE + 10 * 0.3)
    figures = corners()
    figures["slow_hot"]["s21_min_db"] = 18.0
    assert rf_tuning.score(figures) == pytest.approx(INSIDE)
    figures = corners()
    figures["tt"]["s11_max_db"] = -9
    assert rf_tuning.score(figures) == pytest.approx(INSIDE + 10)
    figures = corners()
    figures["fast_cold"]["k_min"] = 0.7
    assert rf_tuning.score(figures) == pytest.approx(INSIDE + 5)
    figures = corners()
    figures["ff_wcs_capacitance"]["k_min"] = 0.7
    assert rf_tuning.score(figures) == pytest.approx(INSIDE + 5)


def test_fast_corners_hold_s11_to_their_own_budget():
    figures = corners()
    figures["fast_cold"]["s11_max_db"] = -9
    assert rf_tuning.score(figures) == pytest.approx(INSIDE)
    figures["ff_wcs"]["s11_max_db"] = -8
    assert rf_tuning.score(figures) == pytest.approx(INSIDE + 10 * 0.5)


def test_drive_at_the_other_corners_is_held_to_its_target():
    figures = corners()
    figures["fast_cold"]["drive_b3_db"] = 3.0
    assert rf_tuning.score(figures) == pytest.approx(INSIDE + 10 * 1.5)
    figures = corners()
    figures["slow_cold"]["drive_b3_db"] = 3.0
    assert rf_tuning.score(figures) == pytest.approx(INSIDE)
    figures["slow_cold"]["drive_b4_db"] = 4.2
    assert rf_tuning.score(figures) == pytest.approx(INSIDE + 10 * 1.0)


def test_stretch_row_is_held_on_the_capacitance_extraction_where_it_is_met():
    figures = corners()
    figures["tt"]["s22_max_db"] = -9.3
    assert rf_tuning.score(figures) == pytest.approx(INSIDE)
    figures["tt_capacitance"]["s22_max_db"] = -9.6
    assert rf_tuning.score(figures) == pytest.approx(INSIDE + 10 * 0.5)
    figures = corners()
    figures["slow_cold_capacitance"]["s22_max_db"] = -10.0
    assert rf_tuning.score(figures) == pytest.approx(INSIDE + 10 * 0.1)
    figures = corners()
    figures["fast_cold"]["s22_max_db"] = -5
    figures["ff_wcs"]["s22_max_db"] = -5
    assert rf_tuning.score(figures) == pytest.approx(INSIDE)


def test_drive_line_is_read():
    output = "Circuit: SPELNA tuning run\ndrive 1.25 -0.5\n"
    assert rf_tuning.drive_figures(output) == {"drive_b3_db": 1.25, "drive_b4_db": -0.5}


def test_missing_or_garbled_drive_fails():
    with pytest.raises(RuntimeError, match="0 drive lines"):
        rf_tuning.drive_figures("Circuit: SPELNA tuning run\n")
    with pytest.raises(RuntimeError, match="2 drive lines"):
        rf_tuning.drive_figures("drive 1 2\ndrive 1 2\n")
    with pytest.raises(RuntimeError, match="garbled"):
        rf_tuning.drive_figures("drive 1.2 -O.5\n")
    with pytest.raises(RuntimeError, match="not finite"):
        rf_tuning.drive_figures("drive nan 1\n")


def test_quick_sweeps_take_both_coil_forms(monkeypatch):
    monkeypatch.setattr(rf_tuning, "SWEEPS", 2)
    order = [("0", "50p"), ("1", "50p")]
    for sweeps in (order, order[::-1]):
        figures = rf_tuning.sweep_figures(output(sweeps))
        assert figures["s21_min_db"] == 17.5
        assert figures["k_min"] == 12
    with pytest.raises(RuntimeError, match="1 of 2"):
        rf_tuning.sweep_figures(output(order[:1]))


def test_robust_search_holds_ss_bcs_and_the_straps(monkeypatch):
    monkeypatch.setitem(rf_tuning.TARGETS, "robust", 15.1)
    monkeypatch.setitem(rf_tuning.TARGETS, "straps", 15.0)
    figures = corners()
    figures["ss_bcs"] = dict(figures["slow_hot"], s21_min_db=15.3)
    figures["straps_half"] = dict(figures["slow_hot"], s21_min_db=15.2)
    assert rf_tuning.score(figures) == pytest.approx(INSIDE)
    figures["ss_bcs"]["s21_min_db"] = 14.6
    assert rf_tuning.score(figures) == pytest.approx(INSIDE + 10 * 0.5)
    figures["straps_half"]["s21_min_db"] = 14.8
    assert rf_tuning.score(figures) == pytest.approx(INSIDE + 10 * 0.7)


def test_robust_search_takes_ss_bcs_with_all_wiring_counted(monkeypatch, tmp_path):
    monkeypatch.setitem(rf_tuning.TARGETS, "robust", 15.1)
    monkeypatch.setitem(rf_tuning.TARGETS, "straps", 15.0)
    taken = {}

    def measure(design, folder, corner, values, strap_scale=1.0, emitter_lengths=None, with_noise=True,
                with_drive=False):
        taken[folder.name] = design.name
        return dict(corners()["slow_hot"], drive_b3_db=0, drive_b4_db=0)

    class Netlist:
        def __init__(self, name):
            self.name = name

        def write(self, folder, values, strap_scale=1.0, emitter_lengths=None):
            pass

    monkeypatch.setattr(rf_tuning, "measure", measure)
    monkeypatch.setattr(rf_tuning, "drive", lambda design, folder, corner: {"drive_b3_db": 0, "drive_b4_db": 0})
    design = Netlist("extracted")
    design.capacitance = Netlist("capacitance")
    cost, values, figures = rf_tuning.evaluate(design, tmp_path, {}, [], [])
    assert "error" not in figures
    assert taken["ss_bcs"] == "extracted"
    for corner in ("ff_wcs", "tt", "slow_hot", "slow_cold"):
        assert taken[f"{corner}_capacitance"] == "capacitance"
