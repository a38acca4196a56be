import os
import sys

import pytest

from cistermcells.design import paper, term_checks, term_report
from cistermcells.design.term_checks import CheckError, Comparison
from cistermcells.design.term_report import ReportError
from cistermcells.measure import term
from cistermcells.measure.response import ideal_ldi

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_term_measure import ratio_folder, tone_folder  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "term_reports")
GAIN = 100.8


# COMPARISONS
@pytest.mark.parametrize("measured, holds", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_relative_comparison_just_either_side(measured, holds):
    assert Comparison("f", measured, 1.0, 0.02, "", "").holds is holds


@pytest.mark.parametrize("measured, holds", [(1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_offset_comparisons_within_a_quarter(measured, holds):
    for limit in (term_checks.OFFSET_GAIN_TOLERANCE, term_checks.RATIO_TOLERANCE):
        assert Comparison("f", measured, 1.0, limit, "", "").holds is holds


# the figures of doc/generated/goc_term_checks.rst at tt (make term-schematic at 7333b73)
@pytest.mark.xfail(strict=True, reason="listed miss: the GOC cell's output shifts 0.0693 per volt of vamp at tt, "
                   "1.78 times equation (16)'s 0.0389, which takes the offset at the amplifier's input only and "
                   "leaves out the switches' charge as vamp moves X and N")
def test_goc_offset_gain_within_a_quarter_of_equation_16_at_tt():
    assert Comparison("f", 0.0693005, 0.038897, term_checks.OFFSET_GAIN_TOLERANCE, "", "").holds


@pytest.mark.xfail(strict=True, reason="listed miss: the offset ratio is 64.6 at tt against the z-domain "
                   "models' 103.7 (x 0.624), from the same cause as the GOC cell's offset gain")
def test_offset_ratio_within_a_quarter_of_the_model_at_tt():
    assert Comparison("f", 64.6362, 103.658, term_checks.RATIO_TOLERANCE, "", "").holds


@pytest.mark.parametrize("measured, holds", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_phase_comparison_in_degrees(measured, holds):
    assert Comparison("f", measured, 0.0, 1.0, "deg", "").holds is holds


def test_amplifier_figures_from_the_log():
    assert term_checks.amplifier(os.path.join(CASES, "amp_gain")) == (100.796, 0.6348)


@pytest.mark.parametrize("text, reason", [("gain = 100.8\n", "no supply current"),
                                          ("# supply current 0.63 mA\n", "no gain"),
                                          ("# supply current 0.63 mA\ngain = 1OO\n", "not a number"),
                                          ("# supply current 0.63 mA\ngain = -3\n", "not a positive")])
def test_amplifier_missing_or_garbled_fails(tmp_path, text, reason):
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(CheckError, match=reason):
        term_checks.amplifier(str(tmp_path))


def test_amplifier_without_a_log_fails(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        term_checks.amplifier(str(tmp_path))


def consistent_runs(tmp_path, response_scale=1.0, shift_scale=1.0, current=0.6348):
    """Run folders whose figures agree with the second calculations, but for the scales given."""
    goc, conv, values = term_checks.models(GAIN)
    gain = goc.response(term.PHASE_AT) / ideal_ldi(term.PHASE_AT) * response_scale
    response = tmp_path / "response"
    response.mkdir()
    tone_folder(response, gain=gain, current=lambda time: -current * 1e-3 + 0 * time)
    goc_shift = paper.goc_offset_gain(values, GAIN) * 10e-3 * shift_scale
    ratio = tmp_path / "ratio"
    ratio.mkdir()
    ratio_folder(ratio, goc=(0.0, goc_shift), conv=(0.0, conv.offset_gain() * 10e-3))
    amp = tmp_path / "amp"
    amp.mkdir()
    (amp / "command.log").write_text(f"# supply current 0.6348 mA\ngain = {GAIN}\n")
    return str(response), str(ratio), str(amp)


def test_consistent_runs_hold(tmp_path):
    comparisons = term_checks.compare(*consistent_runs(tmp_path))
    assert [c.holds for c in comparisons] == [True] * 5


@pytest.mark.parametrize("scales, missed", [({"response_scale": 2.0}, "magnitude of H at f_p"),
                                            ({"response_scale": -1.0}, "phase of H at f_p"),
                                            ({"shift_scale": 2.0}, "GOC output shift per volt of vamp"),
                                            ({"shift_scale": 0.5}, "GOC output shift per volt of vamp"),
                                            ({"current": 2 * 0.6348}, "idd")])
def test_a_factor_of_two_or_a_swapped_sense_fails(tmp_path, scales, missed):
    try:
        comparisons = {c.figure: c for c in term_checks.compare(*consistent_runs(tmp_path, **scales))}
    except CheckError as error:
        # the measurement itself refuses a response of the wrong sense
        assert "wrong sense" in str(error) and missed == "phase of H at f_p"
    else:
        assert not comparisons[missed].holds


def test_main_writes_table_and_fails_on_a_miss(tmp_path):
    response, ratio, amp = consistent_runs(tmp_path, current=2 * 0.6348)
    spec = tmp_path / "spec"
    for bench, folder in (("term_response", response), ("term_offset_ratio", ratio), ("amp_gain", amp)):
        (spec / bench).mkdir(parents=True)
        os.rename(folder, spec / bench / "tt")
    out = tmp_path / "checks.rst"
    code = term_checks.main(["--spec", str(spec), "--amp", str(spec), "--out", str(out), "--label", "a test"])
    assert code == 1
    text = out.read_text()
    assert "from a test" in text and "MISS" in text and text.count("holds") == 4


# REPORT
def test_cells_document_lists_every_switch_and_capacitor():
    text = term_report.cells_document()
    assert text.count("switch_pair_") >= 17 + 12
    for name in ("snr", "shr", "s2x", "s3o"):
        assert f"\n{name} " in text
    assert "phase 1, early" in text and "phase 2, early" in text


def write_run(folder, lines, minutes=1.0):
    os.makedirs(folder)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as stream:
        stream.write("* deck\n")
    with open(os.path.join(folder, "post.log"), "w") as stream:
        stream.write("".join(f"{line}\n" for line in lines))
    start = os.path.getmtime(deck)
    os.utime(os.path.join(folder, "post.log"), (start + 60 * minutes, start + 60 * minutes))


def report_tree(root, samples=4):
    corners, many, charge, fault = (str(root / name) for name in ("corners", "samples", "charge", "fault"))
    for corner in term_report.CORNERS:
        write_run(os.path.join(corners, "term_response", corner),
                  ["mag_err_pct = 0.5", "phase_err_deg = -0.05", "idd_ma = 0.64"], 4.0)
        write_run(os.path.join(corners, "term_offset", corner), ["offset_mv = 0.75"])
        write_run(os.path.join(corners, "term_offset_ratio", corner), ["offset_ratio = 64.5"], 6.0)
        write_run(os.path.join(charge, "term_charge", corner),
                  [f"{name} = 0.25" for name in term_report.CHARGE_FIGURES], 2.0)
        write_run(os.path.join(fault, "term_response", corner), ["mag_err_pct = 1.4"], 4.0)
    for k in range(1, samples + 1):
        write_run(os.path.join(many, "term_offset", f"tt_sample_{k}"), [f"offset_mv = {k}"], 0.5)
    return corners, many, charge, fault


def test_figures_document_by_hand(tmp_path):
    text = term_report.figures_document(*report_tree(tmp_path), "a test")
    # offsets 1 to 4 mV: mean 2.5, sample sigma 1.291
    assert "+2.500" in text and "1.291" in text and "-1.373" in text and "+6.373" in text
    assert "4 samples at tt, in all  2.00" in text
    assert text.count("1.400") == 3


def test_figures_document_without_samples_fails(tmp_path):
    with pytest.raises(ReportError, match="no mismatch samples"):
        term_report.figures_document(*report_tree(tmp_path, samples=0), "a test")


def test_printed_missing_figure_fails(tmp_path):
    write_run(str(tmp_path / "run"), ["offset_mv = 0.75"])
    with pytest.raises(ReportError, match="no mag_err_pct"):
        term_report.printed(str(tmp_path / "run"), ("mag_err_pct",))


def test_printed_without_a_log_fails(tmp_path):
    with pytest.raises(ReportError, match="no post.log"):
        term_report.printed(str(tmp_path), ("offset_mv",))


def test_committed_cell_tables_are_fresh():
    path = os.path.join(os.path.dirname(CASES), "..", "..", "doc", "generated", "goc_term_cells.rst")
    assert open(path).read() == term_report.cells_document() + "\n"
