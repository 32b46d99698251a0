"""Command bench and post script tests that need no simulator"""

import pytest

from bootosc import jitter_post, spice, trim_bench
from bootosc.measure import MeasureError

HEADER = """.lib models.lib mos_ss
.option seed=1 reltol=1e-4
.temp -40
.param vdd=1.08
"""


@pytest.fixture
def header(tmp_path, monkeypatch):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return path


def test_header_moves_temperature_and_supply(header):
    text = spice.header(temp=105, vdd=1.32)
    assert ".temp 105\n" in text and ".param vdd=1.32\n" in text
    assert ".temp -40" not in text and "vdd=1.08" not in text


def test_header_without_temperature_fails(header):
    header.write_text(HEADER.replace(".temp -40\n", ""))
    with pytest.raises(MeasureError):
        spice.header(temp=105)


def test_header_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError):
        spice.header()


def test_top_level_drops_its_netlist_includes():
    text = spice.top_level()
    assert ".subckt boot_osc" in text
    assert "build/netlist" not in text


def test_bench_body_keeps_stimuli_and_drops_analyses():
    body = spice.bench_body("osc.sp")
    assert "boot_osc" in body and ".tran" not in body.lower() and ".control" not in body
    assert "stimulus.spice" in body and "../" not in body


def test_block_deck_takes_the_corner_netlist(header, tmp_path):
    deck = tmp_path / "block.sp"
    deck.write_text("* block bench\n.include ../build/netlist/bias_tree.spice\nxbias a b bias_tree\n.end\n")
    text = spice.block_deck(deck, spice.header())
    lines = text.splitlines()
    assert lines[0] == "* block bench"
    assert f'.include "{tmp_path / "cells.spice"}"' in lines and "build/netlist" not in text
    assert ".temp -40" in text and "xbias a b bias_tree" in text


@pytest.mark.parametrize("body", ["xbias a b bias_tree\n", ".include ../build/netlist/x.spice\n.include other.spice\n"])
def test_block_deck_fails_on_includes_it_cannot_replace(header, tmp_path, body):
    deck = tmp_path / "block.sp"
    deck.write_text("* block bench\n" + body + ".end\n")
    with pytest.raises(MeasureError):
        spice.block_deck(deck, spice.header())
    with pytest.raises(MeasureError):
        spice.block_deck(tmp_path / "none.sp", spice.header())


def test_trim_deck_runs_every_code(header):
    text = trim_bench.deck(spice.header(), [(code, f"trim_{code}.txt") for code in (0, 7, 15)], 170)
    assert text.count("tran 10p 170n") == 3
    assert "alterparam code=15" in text and "wrdata trim_7.txt v(clk)" in text


def test_jitter_reads_the_last_printed_value():
    assert jitter_post.printed("cmp_noise_mv = 1.0\ncmp_noise_mv = 2.5e-01\n", "cmp_noise_mv") == 0.25
    with pytest.raises(MeasureError):
        jitter_post.printed("ichg_ua = 99\n", "cmp_noise_mv")
    with pytest.raises(MeasureError):
        jitter_post.printed("cmp_noise_mv = failed\n", "cmp_noise_mv")


def test_jitter_without_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        jitter_post.figures(tmp_path)


def test_bias_replica_copies_the_bias_tree_devices():
    # Every device of the comparator bench's bias copy has the size of its namesake in the bias tree
    import re
    tree = (spice.ROOT / "build" / "netlist" / "bias_tree.spice")
    if not tree.is_file():
        pytest.fail("build/netlist/bias_tree.spice is missing; run make netlist first")
    sizes = {}
    for line in tree.read_text().splitlines():
        if line.upper().startswith("XM") or line.upper().startswith("XR"):
            sizes[line.split()[0].upper()] = re.findall(r"\b(?:w|l|ng|as|ad|ps|pd)=\S+", line)
    copied = [line for line in (spice.ROOT / "benches" / "bias_replica.spice").read_text().splitlines()
              if line.upper().startswith(("XM", "XR"))]
    assert len(copied) == 7
    for line in copied:
        name = line.split()[0].upper()
        assert name in sizes, f"{name} is not in the bias tree"
        assert re.findall(r"\b(?:w|l|ng|as|ad|ps|pd)=\S+", line) == sizes[name], name
