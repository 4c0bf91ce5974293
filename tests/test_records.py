import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import offset_record  # noqa: E402

GOOD = "vos_mv = 6.00077\nvc_v = 1.809\nedge_mhz = 0.993781\nripple_db = 1\ndc_gain_db = -6.26236\n"


def sample(tmp_path, text):
    folder = tmp_path / "tt_sample_1"
    folder.mkdir()
    if text is not None:
        (folder / "command.log").write_text(text)
    return folder


def test_sample_is_read(tmp_path):
    found = offset_record.read_sample(sample(tmp_path, GOOD))
    assert found == {"vos_mv": 6.00077, "vc_v": 1.809, "edge_mhz": 0.993781, "ripple_db": 1.0, "dc_gain_db": -6.26236}


@pytest.mark.parametrize("text", [
    None,                                          # the sample left no log
    GOOD.replace("ripple_db = 1\n", ""),           # a figure missing
    GOOD.replace("6.00077", "nan"),                # not finite
    "Traceback (most recent call last):\n",        # the bench failed
])
def test_failed_sample_is_none(tmp_path, text):
    assert offset_record.read_sample(sample(tmp_path, text)) is None


def test_limits_come_from_the_locked_file():
    from winc import records
    assert records.limits() == {"edge_mhz": (0.95, 1.05), "ripple_db": (None, 1.3),
                                "dc_gain_db": (-6.5, -5.5), "vos_mv": (-75, 75)}


def test_summary_counts_inside_against_samples_asked():
    from winc import records
    text, inside = records.summary("ripple_db", [1.0, 1.2, 1.4], 4, (None, 1.3))
    assert list(inside) == [True, True, False]
    assert text.endswith("inside the limit 2 of 4")
    text, inside = records.summary("vc_v", [1.8], 1)
    assert inside is None and "sigma nan" in text
