# ==============================================================================
# test_supply_ends.py        Supply study's readings and forecast
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "ppaz"))

import supply_ends  # noqa: E402

LOG = """unit_ua = 1.5
iq_ua = 12.25
gm_main_us = 80.5
half_ua = 30.0
reference_ua = 6.5
"""


# ------------------------------------------------------------------------------
# Forecast
# ------------------------------------------------------------------------------

def test_forecast_counts_two_halves_the_reference_and_the_clock():
    # Two halves of 30 uA, 6.5 uA of reference and the clock's 1 uA, by hand 67.5 uA.
    assert supply_ends.forecast(supply_ends.readings(LOG)) == pytest.approx(67.5)


def test_forecast_grows_with_either_part():
    low = supply_ends.forecast({"half_ua": 30.0, "reference_ua": 6.5})
    assert supply_ends.forecast({"half_ua": 30.5, "reference_ua": 6.5}) == pytest.approx(low + 1.0)
    assert supply_ends.forecast({"half_ua": 30.0, "reference_ua": 7.5}) == pytest.approx(low + 1.0)


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

def test_readings_take_every_figure():
    assert supply_ends.readings(LOG) == {"unit_ua": 1.5, "iq_ua": 12.25, "gm_main_us": 80.5, "half_ua": 30.0,
                                         "reference_ua": 6.5}


@pytest.mark.parametrize("log", [LOG.replace("iq_ua = 12.25\n", ""),
                                 LOG.replace("12.25", "twelve"),
                                 LOG.replace("12.25", "nan"),
                                 LOG + "iq_ua = 13.0\n",
                                 ""])
def test_readings_fail_a_missing_garbled_or_repeated_figure(log):
    with pytest.raises(supply_ends.StudyError):
        supply_ends.readings(log)


def test_header_fails_a_process_the_kit_lacks():
    with pytest.raises(supply_ends.StudyError, match="missing"):
        supply_ends.header("nokit", "low", 125.0)


def test_study_fails_without_the_built_netlists(tmp_path, monkeypatch):
    monkeypatch.setattr(supply_ends, "REFERENCE", tmp_path / "bias_ref.spice")
    with pytest.raises(supply_ends.StudyError, match="make"):
        supply_ends.study(tmp_path)
