"""Clock-domain crossing check on the elaborated logic"""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic_cdc  # noqa: E402

TWO_CLOCKS = {"clk_a": "a", "clk_b": "b"}


def copy_logic(folder):
    for path in (ROOT / "logic").glob("*.sv"):
        shutil.copy(path, folder / path.name)


def crossings(folder, top="qpll_logic", clocks=logic_cdc.CLOCKS, inputs=logic_cdc.INPUT_DOMAINS,
              coded=logic_cdc.CODED_INPUTS):
    import tempfile
    with tempfile.TemporaryDirectory() as scratch:
        kept, flat = logic_cdc.elaborate(sorted(Path(folder).glob("*.sv")), top, Path(scratch))
    return logic_cdc.analyse(kept, flat, top, clocks, inputs, coded)


def small_design(folder, body):
    for name in ("qpll_sync.sv", "qpll_gray_counter.sv"):
        shutil.copy(ROOT / "logic" / name, folder / name)
    (folder / "top.sv").write_text(
        "module top (input logic clk_a, input logic clk_b, input logic rst_n, output logic [1:0] out);\n"
        + body + "\nendmodule\n")


def test_product_logic_crosses_only_through_synchronisers(capsys):
    count, misses = logic_cdc.check(ROOT / "logic")
    assert misses == 0
    assert count >= 18
    text = capsys.readouterr().out
    assert "u_lor.lor (clk_fb4) -> u_sync_lor.meta (clk_ref4)" in text
    assert "u_lor.u_ref_counter.gray (ref) -> u_lor.u_sync_ref_count.meta (clk_fb4), 3 bits" in text


def test_lor_wired_straight_into_clk_ref4_is_caught(tmp_path):
    copy_logic(tmp_path)
    top = tmp_path / "qpll_logic.sv"
    text = top.read_text()
    assert ".lor(lor_sync), .lor_request(lor_request_sync)" in text
    top.write_text(text.replace(".lor(lor_sync), .lor_request(lor_request_sync)",
                                ".lor(lor), .lor_request(lor_request_sync)"))
    found = crossings(tmp_path)
    misses = [entry for entry in found if entry["verdict"] != "ok"]
    assert misses
    assert all(entry["source"] == "u_lor.lor" and entry["source_domain"] == "clk_fb4" for entry in misses)
    assert all(entry["target"].startswith("u_sequencer.") and entry["target_domain"] == "clk_ref4"
               and entry["verdict"] == "no synchroniser" for entry in misses)


def test_binary_count_through_a_wide_synchroniser_is_caught(tmp_path):
    small_design(tmp_path, """
  logic [1:0] count;
  always_ff @(posedge clk_a or negedge rst_n) if (!rst_n) count <= '0; else count <= count + 1'b1;
  qpll_sync #(.WIDTH(2)) u_sync (.clk(clk_b), .rst_n(rst_n), .d(count), .q(out));""")
    found = crossings(tmp_path, "top", TWO_CLOCKS, {}, set())
    assert [entry["verdict"] for entry in found] == ["several bits without a Gray code"]
    assert found[0]["bits"] == 2


def test_gray_count_through_a_wide_synchroniser_passes(tmp_path):
    small_design(tmp_path, """
  logic [1:0] gray;
  qpll_gray_counter #(.WIDTH(2)) u_count (.clk(clk_a), .rst_n(rst_n), .gray(gray));
  qpll_sync #(.WIDTH(2)) u_sync (.clk(clk_b), .rst_n(rst_n), .d(gray), .q(out));""")
    found = crossings(tmp_path, "top", TWO_CLOCKS, {}, set())
    assert [(entry["source"], entry["verdict"]) for entry in found] == [("u_count.gray", "ok")]


def test_logic_in_front_of_a_synchroniser_is_caught(tmp_path):
    small_design(tmp_path, """
  logic [1:0] state;
  always_ff @(posedge clk_a or negedge rst_n) if (!rst_n) state <= '0; else state <= state + 1'b1;
  qpll_sync u_sync (.clk(clk_b), .rst_n(rst_n), .d(state == 2'd2), .q(out[0]));
  assign out[1] = 1'b0;""")
    found = crossings(tmp_path, "top", TWO_CLOCKS, {}, set())
    assert {entry["verdict"] for entry in found} == {"logic before the synchroniser"}


def test_flop_on_an_unknown_clock_fails(tmp_path):
    small_design(tmp_path, """
  always_ff @(posedge clk_a) out <= {out[0], ~out[1]};""")
    with pytest.raises(logic_cdc.CdcError, match="none of the clock domains"):
        crossings(tmp_path, "top", {"clk_b": "b"}, {}, set())


def test_no_sources_fail(tmp_path):
    with pytest.raises(logic_cdc.CdcError, match="no SystemVerilog"):
        logic_cdc.check(tmp_path)


def test_a_design_without_crossings_fails_the_report():
    with pytest.raises(logic_cdc.CdcError, match="no crossing"):
        logic_cdc.report([])


def test_report_counts_misses_in_either_order(capsys):
    good = {"source": "a", "source_domain": "x", "target": "b", "target_domain": "y", "through": "s",
            "verdict": "ok", "bits": 1}
    bad = dict(good, verdict="no synchroniser", target="c")
    assert logic_cdc.report([good, bad]) == (2, 1)
    assert logic_cdc.report([bad, good]) == (2, 1)
    assert "MISS a (x) -> c (y)" in capsys.readouterr().out
