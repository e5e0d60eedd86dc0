import re
import shutil

import numpy as np
import pytest

from lodegrid_sizer.measure import MeasureError, stress, waves

# two RC stages behind a pulse, written both ways from one run
DECK = """* raw and wrdata of one transient
V1 a 0 pulse(0 1 0 1n 1n 5n 10n)
R1 a b 1k
C1 b 0 1p
R2 b c 1k
C2 c 0 1p
.tran 0.1n 30n
.save v(a) v(b) v(c)
.control
run
set filetype=binary
write both.raw v(a) v(b) v(c)
set wr_singlescale
set wr_vecnames
wrdata both.txt v(a) v(b) v(c)
.endc
.end
"""
STOP = 30e-9
NEEDS = ("v(a)", "v(b)", "v(c)")


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("raw")
    (folder / "both.sp").write_text(DECK)
    stress.simulate(folder, folder / "both.sp", folder / "both.log")
    return folder


def test_binary_and_text_give_the_same_values(written):
    binary = waves.read_raw(written / "both.raw", needs=NEEDS, until=STOP)
    text = waves.read(written / "both.txt", needs=NEEDS, until=STOP)
    assert list(binary.columns) == list(text.columns) == list(NEEDS)
    assert len(binary.time) == len(text.time) > 100

    # wrdata prints nine significant digits
    np.testing.assert_allclose(binary.time, text.time, rtol=1e-8, atol=0)
    for name in NEEDS:
        np.testing.assert_allclose(binary[name], text[name], rtol=1e-8, atol=1e-15)
    assert binary["v(c)"].max() > 0.5


def test_stress_load_reads_either_file(written):
    nets = ["a", "b", "c"]
    time, volts = stress.load(written / "both.raw", nets, STOP)
    text_time, text_volts = stress.load(written / "both.txt", nets, STOP)
    np.testing.assert_allclose(time, text_time, rtol=1e-8, atol=0)
    for net in nets + ["0"]:
        np.testing.assert_allclose(volts[net], text_volts[net], rtol=1e-8, atol=1e-15)


@pytest.mark.parametrize("until, short", ((STOP * (1 + 2e-6), True), (STOP * (1 + 0.5e-6), False)))
def test_stop_time_either_side(written, until, short):
    if short:
        with pytest.raises(MeasureError, match="stops"):
            waves.read_raw(written / "both.raw", until=until)
    else:
        assert waves.read_raw(written / "both.raw", until=until).time[-1] == pytest.approx(STOP)


def test_missing_vector_fails(written):
    with pytest.raises(MeasureError, match="no vector 'v\\(absent\\)'"):
        waves.read_raw(written / "both.raw", needs=["v(a)", "v(absent)"])


def garble(content, how):
    """The file's bytes spoilt in one way."""
    end = content.index(b"Binary:\n") + len(b"Binary:\n")
    header, body = content[:end], content[end:]
    if how == "empty":
        return b""
    if how == "truncated":
        return content[:-8]
    if how == "trailing":
        return content + content[-8:]
    if how == "points":
        return header.replace(b"No. Points:", b"No. Points: many", 1) + body
    if how == "complex":
        return header.replace(b"Flags: real", b"Flags: complex", 1) + body
    if how == "order":
        return header.replace(b"\t2\tv(b)", b"\t3\tv(b)", 1) + body
    if how == "no binary":
        return header.replace(b"Binary:", b"Values:", 1) + body
    if how == "text":
        return b"time v(a)\n0 1\n1e-9 1\n"
    if how == "one point":
        return re.sub(rb"No\. Points: *\d+", b"No. Points: 1", header) + body[:32]
    if how == "not finite":
        return header + np.full(len(body) // 8, np.nan).tobytes()
    if how == "backwards":
        values = np.frombuffer(body, dtype="<f8").reshape(-1, 4).copy()
        values[:, 0] = values[::-1, 0]
        return header + values.tobytes()
    raise ValueError(how)


@pytest.mark.parametrize("how, message", (
    ("missing", "no waveform file"), ("empty", "is empty"), ("truncated", "bytes of values"),
    ("trailing", "bytes of values"), ("points", "no variable or point count"), ("complex", "not real"),
    ("order", "not listed in order"), ("no binary", "Binary:"), ("text", "Binary:"),
    ("one point", "fewer than two"), ("not finite", "not finite"), ("backwards", "backwards")))
def test_missing_empty_truncated_or_garbled_raw_fails(written, tmp_path, how, message):
    path = tmp_path / "stress.raw"
    if how != "missing":
        path.write_bytes(garble((written / "both.raw").read_bytes(), how))
    with pytest.raises(MeasureError, match=message):
        stress.load(path, ["a", "b", "c"], STOP)


def test_deck_writes_a_binary_raw_file():
    text = stress.deck(".tran 1n 10n\n", "header.spice", "netlist.spice", ["a", "xdut.b"], "title")
    control = text[text.index(".control"):].splitlines()
    assert control[:4] == [".control", "run", "set filetype=binary", "write stress.raw v(a) v(xdut.b)"]
