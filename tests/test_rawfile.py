# ------------------------------------------------------------------------------
# test_rawfile.py    raw files of small ngspice RC runs
# ------------------------------------------------------------------------------
import subprocess

import numpy as np
import pytest

from sim.measure import energy_per_bit
from sim.rawfile import RawFileError, read, read_plots, vector

RC_DECK = """rc low pass
v1 in 0 pulse(0 1 100p 50p 50p 1n 2n) ac 1
r1 in out 1k
c1 out 0 1p
.control
save v(in) v(out) i(v1)
tran 10p 4n
set filetype=binary
write tran_binary.raw
set filetype=ascii
write tran_ascii.raw
ac dec 5 1e6 1e10
set filetype=binary
write ac_binary.raw
set filetype=ascii
write ac_ascii.raw
.endc
.end
"""

BOTH_DECK = """rc low pass, two analyses
v1 in 0 pulse(0 1 100p 50p 50p 1n 2n) ac 1
r1 in out 1k
c1 out 0 1p
.tran 10p 4n
.ac dec 5 1e6 1e10
.end
"""

SUPPLY_DECK = """one supply charging the other and a capacitor
v1 a 0 pwl(0 0 1p 1)
r1 a b 1k
v2 b 0 dc 0.5
r2 a c 1k
c2 c 0 1p
.control
tran 10p 20n
write supply.raw
.endc
.end
"""


def ngspice(folder, deck, *options):
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", *options, "deck.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    return ngspice(tmp_path_factory.mktemp("rc"), RC_DECK)


@pytest.fixture
def damaged(rc_run, tmp_path):
    """Write a damaged copy of one of the RC run's raw files."""
    def damage(name, change):
        path = tmp_path / name
        path.write_bytes(change((rc_run / name).read_bytes()))
        return path
    return damage


# Known answers

@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_transient_follows_ohms_law(rc_run, form):
    plot = read(rc_run / f"tran_{form}.raw")
    assert plot.name == "Transient Analysis"
    assert plot.scale_name == "time"
    assert list(plot.vectors) == ["time", "v(in)", "v(out)", "i(v1)"]
    assert plot.scale[0] == 0.0
    assert plot.scale[-1] == pytest.approx(4e-9)
    assert np.max(plot["v(in)"]) == pytest.approx(1.0)
    assert plot["i(v1)"] == pytest.approx(-(plot["v(in)"] - plot["v(out)"]) / 1e3, abs=1e-12)


def test_binary_and_ascii_forms_agree(rc_run):
    for analysis in ("tran", "ac"):
        binary = read(rc_run / f"{analysis}_binary.raw")
        ascii_form = read(rc_run / f"{analysis}_ascii.raw")
        for name, values in binary.vectors.items():
            assert ascii_form[name] == pytest.approx(values, rel=1e-12, abs=1e-18)


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_ac_matches_rc_response(rc_run, form):
    plot = read(rc_run / f"ac_{form}.raw", "ac")
    frequency = plot.scale
    assert plot.scale_name == "frequency"
    assert not np.iscomplexobj(frequency)
    assert frequency[0] == pytest.approx(1e6)
    assert frequency[-1] == pytest.approx(1e10)
    expected = 1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-12)
    assert plot["V(OUT)"] == pytest.approx(expected, rel=1e-9)


def test_plots_chosen_by_analysis(tmp_path):
    folder = ngspice(tmp_path, BOTH_DECK, "-r", "both.raw")
    assert [plot.name for plot in read_plots(folder / "both.raw")] == ["AC Analysis", "Transient Analysis"]
    assert read(folder / "both.raw", "tran").scale[-1] == pytest.approx(4e-9)
    assert np.iscomplexobj(read(folder / "both.raw", "AC")["v(out)"])
    with pytest.raises(RawFileError, match="2 plots"):
        read(folder / "both.raw")
    with pytest.raises(RawFileError, match="noise"):
        read(folder / "both.raw", "noise")


def test_supply_current_sign_gives_delivered_energy(tmp_path):
    plot = read(ngspice(tmp_path, SUPPLY_DECK) / "supply.raw")
    t = plot.scale
    window = (1e-9, 20e-9)

    # v1 delivers 0.5 mW to v2 and r1, and C V^2 (e^-1 - e^-20) through r2 into c2
    delivered = energy_per_bit(t, plot["i(v1)"], plot["v(a)"], *window)
    charging = 1.0 * (np.exp(-1) - np.exp(-20)) / 38
    assert delivered == pytest.approx(0.5e-3 / 2e9 * 1e12 + charging, rel=1e-4)

    # v2 absorbs 0.25 mW
    absorbed = energy_per_bit(t, plot["i(v2)"], 0.5, *window)
    assert absorbed == pytest.approx(-0.25e-3 / 2e9 * 1e12, rel=1e-6)


# Damaged files

def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read(tmp_path / "empty.raw")


@pytest.mark.parametrize("name", ["tran_binary.raw", "tran_ascii.raw", "ac_binary.raw", "ac_ascii.raw"])
def test_truncated_file_fails(damaged, name):
    path = damaged(name, lambda data: data[: len(data) - len(data) // 4])
    with pytest.raises(RawFileError, match="truncated"):
        read(path)


@pytest.mark.parametrize("field", ["Plotname", "Flags", "No. Variables", "No. Points", "Binary"])
def test_missing_header_field_fails(damaged, field):
    def drop(data):
        lines = data.split(b"\n")
        return b"\n".join(line for line in lines if not line.startswith(field.encode() + b":"))
    path = damaged("tran_binary.raw", drop)
    with pytest.raises(RawFileError, match=field):
        read(path)


def test_garbled_value_fails(damaged):
    path = damaged("tran_ascii.raw", lambda data: data.replace(b"\t1.000000000000000e+00\n", b"\t1.0e+0x\n", 1))
    with pytest.raises(RawFileError, match="not a number"):
        read(path)


def test_missing_vector_names_those_present(rc_run):
    plot = read(rc_run / "tran_binary.raw")
    with pytest.raises(RawFileError, match=r"v\(nowhere\).*time, v\(in\), v\(out\), i\(v1\)"):
        vector(plot, "v(nowhere)")
    with pytest.raises(RawFileError, match="present"):
        plot["i(v2)"]
