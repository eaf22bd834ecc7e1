"""Tests of the model match's parsing and fitting helpers."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_match  # noqa: E402

HEADER = """* ss_cold
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.option seed=1 method=gear reltol=1e-4
.temp -20
.param vdd=0.9
"""


def environment(tmp_path, header):
    path = tmp_path / "header.spice"
    path.write_text(header)
    return {"HEADER": str(path), "DIR": str(tmp_path)}


def test_figures_takes_the_last_value():
    output = "difference_0 = -1e-3\nnoise\ndifference_0 = -2.5e-3\nvout_0 = 0.6\n"
    found = model_match.figures(output, ["difference_0", "vout_0"])
    assert found == {"difference_0": -2.5e-3, "vout_0": 0.6}


def test_figures_does_not_confuse_prefixes():
    output = "model_vout_mv = 601\ntransistor_vout_mv = 598\n"
    assert model_match.figures(output, ["transistor_vout_mv"])["transistor_vout_mv"] == 598


def test_missing_figure_fails():
    with pytest.raises(model_match.MatchError):
        model_match.figures("vout_0 = 0.6\n", ["difference_0"])


def test_garbled_figure_fails():
    with pytest.raises(model_match.MatchError):
        model_match.figures("difference_0 = nan-ish\n", ["difference_0"])


def test_sample_header_takes_mismatch_libraries_and_seed(tmp_path):
    path = model_match.sample_header(environment(tmp_path, HEADER), 11)
    text = open(path).read()
    for name in ["mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch", "hbt_wcs_mismatch"]:
        assert name in text
    assert text.count("mos_ss_mismatch") == 2
    assert "dio_ss\n" in text
    assert "seed=11 " in text and "seed=1 " not in text


def test_sample_header_without_corner_libraries_fails(tmp_path):
    with pytest.raises(model_match.MatchError):
        model_match.sample_header(environment(tmp_path, ".temp 27\n.option seed=1\n"), 11)


def test_sample_header_without_seed_fails(tmp_path):
    with pytest.raises(model_match.MatchError):
        model_match.sample_header(environment(tmp_path, HEADER.replace("seed=1 ", "")), 11)
