"""Decoder bench: vvp log reader and reference model"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


run_decoder_tb = load("run_decoder_tb", ROOT / "tb" / "run_decoder_tb.py")
sys.path.insert(0, str(ROOT / "tb"))
decoder_stimulus = load("decoder_stimulus", ROOT / "tb" / "decoder_stimulus.py")

PASS = (CASES / "decoder_vvp_pass.log").read_text()
FAIL = (CASES / "decoder_vvp_fail.log").read_text()


def test_log_figures():
    assert run_decoder_tb.read_log(PASS) == {"failures": 0, "unknown_outputs": 0}
    assert run_decoder_tb.read_log(FAIL) == {"failures": 3, "unknown_outputs": 8}


@pytest.mark.parametrize("damage", [
    ("failures = 0\n", ""),
    ("unknown_outputs = 0\n", ""),
    ("bench finished after 1213 checks\n", ""),
    ("failures = 0", "failures = x"),
    ("failures = 0\n", "failures = 0\nfailures = 0\n"),
])
def test_broken_log_fails(damage):
    with pytest.raises(ValueError):
        run_decoder_tb.read_log(PASS.replace(*damage))


def test_frame_layout():
    assert decoder_stimulus.frame(0xA5) == [1, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 0]
    assert decoder_stimulus.frame(0x01)[-1] == 1
    assert decoder_stimulus.frame(0x01, parity_error=True)[-1] == 0


def test_reference_decodes_on_the_parity_bit():
    bits = [0, 0] + decoder_stimulus.frame(0xA5) + decoder_stimulus.frame(0x3C, parity_error=True)
    outputs = decoder_stimulus.reference(bits)
    assert outputs[13] == (0, 0, 0)
    assert outputs[14] == (0xA5, 1, 0)
    assert outputs[15] == (0xA5, 0, 0)
    assert outputs[27] == (0xA5, 0, 1)


def test_reference_skips_broken_start_and_reused_bits():
    assert decoder_stimulus.frames_found([1, 0, 0, 1] + [0] * 9) == []

    # 0x02 ends 1 0 with parity 1, so a start pattern straddling the frame's end would be found a bit early
    bits = decoder_stimulus.frame(0x02) + decoder_stimulus.frame(0x81)
    assert decoder_stimulus.frames_found(bits) == [(12, 0x02, 1, 0), (25, 0x81, 1, 0)]


def test_reference_ignores_a_cut_frame():
    assert decoder_stimulus.frames_found(decoder_stimulus.frame(0x55)[:-1]) == []
