from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def instances(path):
    # the subcircuit's block instances, without the wire-load estimates
    lines = path.read_text().splitlines()
    return [line for line in lines if line.startswith("X") and "cparasitic" not in line]


def test_bench_channel_joins_the_blocks_as_the_drawn_channel():
    drawn = instances(ROOT / "cells/crail_channel.spice")
    bench = instances(ROOT / "benches/channel.spi")
    assert len(drawn) == 4
    assert bench == drawn


def test_only_the_bench_channel_carries_wire_loads():
    assert "cparasitic" not in (ROOT / "cells/crail_channel.spice").read_text()
    assert (ROOT / "benches/channel.spi").read_text().count("cparasitic") == 3
