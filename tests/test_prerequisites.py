# ------------------------------------------------------------------------------
# test_prerequisites.py    tools and kit checked before the lane targets
# ------------------------------------------------------------------------------
import subprocess

import pytest

from sim import prerequisites, spice
from sim.prerequisites import TOOLS, Missing, check, check_kit, check_tool

ANSWERS = {"ngspice":  "******\n** ngspice-45 : Circuit level simulation program\n",
           "iverilog": "Icarus Verilog version 13.0 (stable) (v13_0)\n",
           "yosys":    "Yosys 0.69+post (git sha1 v0.69, Release)\n",
           "klayout":  "KLayout 0.30.8\n",
           "magic":    "8.3.629\n",
           "signoff":  "signoff 1.6c\n"}


def on_path(*absent):
    return lambda command: None if command in absent else f"/usr/local/bin/{command}"


def answering(**changed):
    answers = dict(ANSWERS, **changed)
    return lambda path, arguments: answers[path.rsplit("/", 1)[-1]]


@pytest.fixture
def kit(tmp_path):
    (tmp_path / spice.MODELS).mkdir(parents=True)
    return {"PDK_ROOT": str(tmp_path)}


# ------------------------------------------------------------------------------
# Tools and versions
# ------------------------------------------------------------------------------
def test_every_tool_and_the_kit_found(kit):
    found, missing = check(["pdk", *TOOLS], on_path(), answering(), kit)
    assert missing == []
    assert found == {"pdk": kit["PDK_ROOT"], "ngspice": "45", "iverilog": "13.0", "yosys": "0.69",
                     "klayout": "0.30.8", "magic": "8.3.629", "signoff": "1.6c"}


@pytest.mark.parametrize("absent, label", [("yosys", "Yosys"), ("magic", "Magic"), ("signoff", "signoff")])
def test_tool_off_the_path_is_named(kit, absent, label):
    found, missing = check(["pdk", *TOOLS], on_path(absent), answering(), kit)
    assert [item.label for item in missing] == [label]
    assert "not on PATH" in missing[0].reason and absent not in found


@pytest.mark.parametrize("tool, answer", [("ngspice", "** ngspice-44 : Circuit level\n"),
                                          ("iverilog", "Icarus Verilog version 12.0 (stable)\n")])
def test_older_version_is_named(tool, answer):
    result = check_tool(TOOLS[tool], on_path(), answering(**{tool: answer}))
    assert isinstance(result, Missing) and "or later is needed" in result.reason


@pytest.mark.parametrize("tool, answer", [("ngspice", "** ngspice-46 : Circuit level\n"),
                                          ("iverilog", "Icarus Verilog version 13.1 (devel)\n")])
def test_newer_version_serves(tool, answer):
    assert not isinstance(check_tool(TOOLS[tool], on_path(), answering(**{tool: answer})), Missing)


def test_tool_printing_no_version_fails():
    result = check_tool(TOOLS["ngspice"], on_path(), answering(ngspice="Segmentation fault\n"))
    assert isinstance(result, Missing) and "printed no version" in result.reason


def test_tool_that_does_not_answer_fails():
    def hangs(path, arguments):
        raise subprocess.TimeoutExpired(path, prerequisites.VERSION_TIMEOUT_S)

    result = check_tool(TOOLS["klayout"], on_path(), hangs)
    assert isinstance(result, Missing) and "did not answer" in result.reason


# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------
def test_unset_pdk_root_is_named():
    result = check_kit({})
    assert isinstance(result, Missing) and result.reason.startswith("PDK_ROOT is not set")


def test_pdk_root_without_the_kit_is_named(tmp_path):
    result = check_kit({"PDK_ROOT": str(tmp_path / "nokit")})
    assert isinstance(result, Missing) and "holds no ihp-sg13g2" in result.reason


def test_unknown_prerequisite_fails():
    with pytest.raises(ValueError):
        check(["verilator"], on_path(), answering(), {})


def test_command_line_names_what_is_missing(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert prerequisites.main(["pdk"]) == 1
    assert "PDK_ROOT: PDK_ROOT is not set" in capsys.readouterr().err
