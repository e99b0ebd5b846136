# ------------------------------------------------------------------------------
# test_extracted.py    finger merge of extracted netlists
# ------------------------------------------------------------------------------
import pytest

from sim.extracted import ExtractedError, balance, capacitance, main, merge, net_capacitance

PAIR = """* a pair, extracted
.subckt pair a b tail vss
X0 a g tail tail sg13_lv_pmos ad=1p pd=4u as=2p ps=8u w=6u l=0.2u pre_layout=0
X1 tail g a tail sg13_lv_pmos ad=3p pd=12u as=1p ps=4u w=6u l=0.2u pre_layout=0
X2 b h tail tail sg13_lv_pmos ad=1p pd=4u as=2p ps=8u w=6u l=0.2u pre_layout=0
X3 tail tail tail tail sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=6u l=0.2u pre_layout=0
X4 a a a tail sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=6u l=0.2u pre_layout=0
X5 a b vss rppd l=5u w=1u b=0
X6 b a vss rppd l=5u w=1u b=0
X7 a b vss rppd l=7u w=1u b=0
X8 vss vss vss rppd l=5u w=1u b=0
X9 a a vss rppd l=5u w=1u b=0
C0 a b 1.5f
C1 a vss 2e-15
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def find(text, *nets):
    return [fields for fields in devices(text) if fields[1:1 + len(nets)] == list(nets)]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_fingers_in_either_orientation_merge_with_their_junctions():
    merged = merge(PAIR)
    fingers = find(merged, "a", "g", "tail", "tail")
    assert len(fingers) == 1
    params = dict(field.split("=") for field in fingers[0][6:])
    assert params["w"] == "6u" and params["m"] == "2"
    # drain a: 1p from X0's drain and 1p from X1's source; source tail: 2p + 3p
    assert params["ad"] == "1p" and params["as"] == "2.5p"
    assert params["pd"] == "4u" and params["ps"] == "10u"


def test_fingers_of_another_width_stay_apart():
    merged = merge(PAIR.replace("X2 b h tail tail sg13_lv_pmos ad=1p pd=4u as=2p ps=8u w=6u",
                                "X2 a g tail tail sg13_lv_pmos ad=1p pd=4u as=2p ps=8u w=3u"))
    assert sorted(f[6] for f in find(merged, "a", "g", "tail", "tail")) == ["w=3u", "w=6u"]


def test_finger_with_ng_fails():
    with pytest.raises(ExtractedError, match="no single finger"):
        merge(PAIR.replace("w=6u l=0.2u", "w=6u l=0.2u ng=2", 1))


def test_other_gate_stays_a_device_of_its_own():
    merged = merge(PAIR)
    assert len(find(merged, "b", "h", "tail", "tail")) == 1


def test_only_fully_shorted_devices_are_dropped():
    merged = merge(PAIR)
    assert not find(merged, "tail", "tail", "tail", "tail")
    assert not find(merged, "vss", "vss", "vss")
    assert len(find(merged, "a", "a", "a", "tail")) == 1
    assert len(find(merged, "a", "a", "vss")) == 1


def test_equal_parallel_resistors_become_one_with_m():
    merged = merge(PAIR)
    short = [f for f in devices(merged) if "rppd" in f and "l=5u" in f and {"a", "b"} == set(f[1:3])]
    long = [f for f in devices(merged) if "rppd" in f and "l=7u" in f]
    assert len(short) == 1 and "m=2" in short[0]
    assert len(long) == 1 and "m=1" in long[0]


def test_capacitors_pass_unchanged():
    merged = merge(PAIR)
    assert capacitance(merged) == pytest.approx(3.5e-15)
    assert "C0 a b 1.5f" in merged


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------
def test_unknown_device_fails():
    with pytest.raises(ExtractedError, match="unknown device"):
        merge(PAIR.replace("rppd l=7u", "rhigh l=7u"))


def test_finger_without_junctions_fails():
    with pytest.raises(ExtractedError, match="lacks"):
        merge(PAIR.replace("ad=1p pd=4u as=2p ps=8u w=6u", "w=6u"))


def test_unreadable_number_fails():
    with pytest.raises(ExtractedError, match="unreadable"):
        merge(PAIR.replace("w=6u l=0.2u", "w=6x l=0.2u", 1))


def test_repeated_parameter_fails():
    with pytest.raises(ExtractedError, match="twice"):
        merge(PAIR.replace("as=1p ps=4u w=6u", "as=1p pd=4u ps=4u w=6u", 1))


def test_netlist_without_subcircuit_fails():
    with pytest.raises(ExtractedError, match="exactly one"):
        merge(PAIR.replace(".ends", ""))


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1


# ------------------------------------------------------------------------------
# Balance of the amplifier's outputs
# ------------------------------------------------------------------------------
OUTPUTS = """* two outputs, extracted
.subckt amp outp outn tail vss
X0 outp g tail tail sg13_lv_pmos ad=1p pd=4u as=2p ps=8u w=6u l=0.2u pre_layout=0
X1 outn h tail tail sg13_lv_pmos ad=1p pd=4u as=2p ps=8u w=6u l=0.2u pre_layout=0
C0 outp outn 1f
C1 outp tail {outp_tail}
C2 outn tail {outn_tail}
C3 outp vss 4f
C4 outn vss 4f
C5 tail vss 9f
.ends
"""


def test_net_capacitance_sums_each_capacitor_on_the_net():
    text = OUTPUTS.format(outp_tail="3f", outn_tail="2f")
    assert net_capacitance(text, "outp") == pytest.approx(8e-15)
    assert net_capacitance(text, "outn") == pytest.approx(7e-15)
    assert net_capacitance(text, "tail") == pytest.approx(14e-15)


@pytest.mark.parametrize("outp_tail, outn_tail, apart", [("3f", "2f", 100 / 7), ("2f", "3f", 100 / 7),
                                                         ("2.2f", "2f", 20 / 7)])
def test_balance_in_both_orders(outp_tail, outn_tail, apart):
    (outp, outn), found = balance(OUTPUTS.format(outp_tail=outp_tail, outn_tail=outn_tail))
    assert outp - outn == pytest.approx((float(outp_tail[:-1]) - float(outn_tail[:-1])) * 1e-15)
    assert found == pytest.approx(apart)


def test_balance_of_a_netlist_without_the_pair_is_none():
    assert balance(PAIR) is None


def test_balance_with_one_output_or_none_fails():
    with pytest.raises(ExtractedError, match="without outn"):
        balance(OUTPUTS.format(outp_tail="3f", outn_tail="2f").replace("outn", "outq"))
    with pytest.raises(ExtractedError, match="no capacitance"):
        balance(OUTPUTS.format(outp_tail="3f", outn_tail="2f").replace("C2 outn", "C2 outq")
                .replace("C4 outn", "C4 outq").replace("C0 outp outn", "C0 outp outq"))


def test_unbalanced_outputs_fail_the_merge(tmp_path):
    source, target = tmp_path / "amp.spice", tmp_path / "amp_merged.spice"
    source.write_text(OUTPUTS.format(outp_tail="2.2f", outn_tail="2f"))
    assert main([str(source), str(target)]) == 0
    source.write_text(OUTPUTS.format(outp_tail="3f", outn_tail="2f"))
    assert main([str(source), str(target)]) == 1
