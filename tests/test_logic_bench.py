import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import logic  # noqa: E402

OUTPUT = """check phase_order 268
check held_value 25
failures = 3
logic_tb.sv:287: $finish called at 212722500 (100fs)
"""


def test_known_figure_and_checks():
    value, checks = logic.read_output(OUTPUT, "failures")
    assert value == 3
    assert checks == {"phase_order": 268, "held_value": 25}


@pytest.mark.parametrize("text", [
    OUTPUT.replace("failures = 3", ""),
    OUTPUT + "failures = 0\n",
    OUTPUT.replace("failures = 3", "failures = three"),
    OUTPUT.replace("check phase_order 268\ncheck held_value 25\n", ""),
    OUTPUT.replace("held_value 25", "held_value 0"),
    OUTPUT + "check held_value 25\n",
    "",
])
def test_a_missing_or_garbled_output_fails(text):
    with pytest.raises(logic.BenchError):
        logic.read_output(text, "failures")


def test_the_other_figure_is_not_taken():
    with pytest.raises(logic.BenchError):
        logic.read_output(OUTPUT, "unknowns")


def test_the_reset_test_of_the_stock_rtl_has_no_unknowns(tmp_path):
    value, checks = logic.run(tmp_path, "reset_tb", "tt", logic.TAPS["tt"])
    assert value == 0
    assert checks["samples"] > 10000


def test_a_flip_flop_without_reset_gives_unknowns(tmp_path, monkeypatch):
    source = (ROOT / "rtl" / "clkgen.sv").read_text()
    broken = source.replace("always_ff @(posedge clk2x or negedge rst_n)", "always_ff @(posedge clk2x)")
    broken = broken.replace("if (!rst_n)", "if (1'b0)")
    assert broken != source
    (tmp_path / "clkgen.sv").write_text(broken)
    monkeypatch.setattr(logic, "DESIGN", (str(tmp_path / "clkgen.sv"), "tb/delay_line.sv"))
    value, _ = logic.run(tmp_path, "reset_tb", "tt", logic.TAPS["tt"])
    assert value > 0


def model_copy(folder, change):
    # a copy of the behavioural model whose held outputs are scaled by change
    source = (ROOT / "model" / "isocash.sv").read_text()
    text, renamed = re.subn(r"\bmodule\s+isocash\b", "module isocash_inner", source)
    assert renamed == 1
    wrapper = f"""
module isocash (
    input wire phi_az, input wire phi_s, input wire phi_t, input wire phi_h, input wire phi_r,
    input real i_inp_ua, input real i_inn_ua, output real i_outp_ua, output real i_outn_ua);
    real outp, outn;
    isocash_inner inner (.phi_az(phi_az), .phi_s(phi_s), .phi_t(phi_t), .phi_h(phi_h),
        .phi_r(phi_r), .i_inp_ua(i_inp_ua), .i_inn_ua(i_inn_ua), .i_outp_ua(outp), .i_outn_ua(outn));
    always @(outp or outn) begin
        i_outp_ua = {change} * outp;
        i_outn_ua = {change} * outn;
    end
endmodule
"""
    path = folder / "isocash.sv"
    path.write_text(text + wrapper)
    return str(path)


@pytest.mark.parametrize("change, caught", [("1.0", False), ("2.0", True), ("-1.0", True)])
def test_a_held_value_off_by_a_factor_or_sign_fails(tmp_path, monkeypatch, change, caught):
    monkeypatch.setitem(logic.BENCHES, "logic_tb", ("tb/logic_tb.sv", model_copy(tmp_path, change)))
    value, checks = logic.run(tmp_path, "logic_tb", "tt", logic.TAPS["tt"])
    assert checks["held_value"] > 0
    assert (value > 0) == caught
