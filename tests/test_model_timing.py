#----------------------------------------------------------------------
# test_model_timing.py  allot_model pins against the logic's timing
#----------------------------------------------------------------------
import subprocess
from pathlib import Path

import pytest

from allot import model

CASES = Path(__file__).parent / "cases"

BENCH = r"""
`timescale 1ns/1fs
module timing_bench;
    logic       clka = 1'b0, cal = 1'b1, zero = 1'b0, ring_en = 1'b0;
    logic [7:1] cal_sel = '0;
    logic [7:1] therm;
    logic       ring_out;
    realtime    rises [$];
    realtime    started;

    allot_model #(.PARAMS("@PARAMS@")) dut (.*);

    always #5 clka = !clka;

    always @(posedge ring_out)
        rises.push_back($realtime);

    initial begin
        dut.skew = 288e-12;
        repeat (4) @(negedge clka);

        // ring with cell 2 alone, then stopped
        cal_sel <= 7'b0000010;
        @(negedge clka) ring_en <= 1'b1;
        started = $realtime;
        repeat (100) @(negedge clka);
        ring_en <= 1'b0;
        #1;
        $display("ring_rises %0d", rises.size());
        $display("ring_first %.6f", rises[0] - started);
        $display("ring_period %.6f", (rises[rises.size() - 1] - rises[0]) / (rises.size() - 1));
        @(negedge clka);
        $display("ring_stopped %b", ring_out);

        // codes while held, then at the release
        @(posedge clka) $display("held %b", therm);
        @(negedge clka) begin
            cal_sel <= '0;
            cal     <= 1'b0;
        end
        repeat (4) @(posedge clka) $display("after %b", therm);

        // ring_en alone does not start the ring
        rises.delete();
        ring_en <= 1'b1;
        repeat (10) @(negedge clka);
        $display("ring_without_cal %0d", rises.size());
        $finish;
    end
endmodule
"""


@pytest.fixture(scope="module")
def lines(tmp_path_factory):
    folder = tmp_path_factory.mktemp("timing")
    bench = folder / "timing_bench.sv"
    bench.write_text(BENCH.replace("@PARAMS@", str(CASES / "model_ideal_params.txt")))
    image = folder / "timing.vvp"
    subprocess.run([model.tool("iverilog"), "-g2012", "-o", str(image), str(bench), str(model.SOURCES[0])],
                   check=True)
    result = subprocess.run([model.tool("vvp"), "-N", str(image)], capture_output=True, text=True, check=True)
    found = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" ")
        found.setdefault(name, []).append(value)
    return found


def test_ring_runs_at_its_period_with_cal_and_ring_en(lines):
    # p0 = 2.2 ns, p2 = 2.488 ns in the ideal case
    assert int(lines["ring_rises"][0]) > 350
    assert float(lines["ring_period"][0]) == pytest.approx(2.488, abs=1e-5)
    assert float(lines["ring_first"][0]) == pytest.approx(0.050, abs=1e-6)
    assert lines["ring_stopped"] == ["0"]
    assert lines["ring_without_cal"] == ["0"]


def test_integrator_is_held_in_cal_and_released_on_the_next_falling_edge(lines):
    # code 3 at the reset point, then 2 tau of error lifts the integrator
    # once the first rising edge after the release has pumped
    assert lines["held"] == ["0000111"]
    assert lines["after"][:2] == ["0000111", "0000111"]
    assert lines["after"][2].count("1") > 3
