#----------------------------------------------------------------------
# test_blocksim.py  block-simulation arithmetic, known answers
#----------------------------------------------------------------------
import math
import os
from collections import defaultdict

import numpy as np
import pytest

from allot import blocksim
from allot.blocksim import BlocksimError

CASES = os.path.join(os.path.dirname(__file__), "cases")
LEADS = [200e-12, -200e-12, 100e-12, -100e-12, 40e-12, -40e-12]
IUP, IDN, TRST = 45e-6, 42e-6, 200e-12


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def pump_charges(leads, iup=IUP, idn=IDN, trst=TRST, static=0.0):
    return [iup * (max(e, 0) + trst) - idn * (max(-e, 0) + trst) + static for e in leads]


#----------------------------------------------------------------------
# Pump
#----------------------------------------------------------------------
def test_pump_fit_recovers_both_currents_and_the_reset_pulse():
    fit = blocksim.fit_pump(LEADS, pump_charges(LEADS), [TRST] * len(LEADS))
    assert fit.iup == pytest.approx(IUP, rel=1e-9, abs=0)
    assert fit.idn == pytest.approx(IDN, rel=1e-9, abs=0)
    assert fit.trst == pytest.approx(TRST, rel=1e-12, abs=0)
    assert fit.misfit_max < 1e-22


def test_pump_fit_keeps_up_and_down_apart():
    # the same table with the currents exchanged must give them exchanged
    fit = blocksim.fit_pump(LEADS, pump_charges(LEADS, iup=IDN, idn=IUP), [TRST] * len(LEADS))
    assert fit.iup == pytest.approx(IDN, rel=1e-9, abs=0)
    assert fit.idn == pytest.approx(IUP, rel=1e-9, abs=0)


def test_pump_fit_takes_the_reset_pulse_from_the_overlaps():
    overlaps = [190e-12, 210e-12] * 3
    fit = blocksim.fit_pump(LEADS, pump_charges(LEADS), overlaps)
    assert fit.trst == pytest.approx(TRST, rel=1e-12, abs=0)
    # a reset pulse twice as long moves the charge by (I_up - I_dn) t_rst, which the fit must see
    longer = blocksim.fit_pump(LEADS, pump_charges(LEADS, trst=2 * TRST), [2 * TRST] * len(LEADS))
    assert longer.iup == pytest.approx(IUP, rel=1e-9, abs=0)
    assert blocksim.fit_pump(LEADS, pump_charges(LEADS, trst=2 * TRST), [TRST] * len(LEADS)).misfit_max > 1e-17


def test_pump_fit_reports_charge_the_model_cannot_hold():
    # an odd bump of b near zero: the fit steepens both slopes by b sum|e| / sum e^2
    bump = 0.05e-15
    charges = [40e-6 * e + math.copysign(bump, e) for e in LEADS]
    fit = blocksim.fit_pump(LEADS, charges, [TRST] * len(LEADS))
    ratio = 340e-12 / 51600e-24
    assert fit.iup == pytest.approx(40e-6 + bump * ratio, rel=1e-9, abs=0)
    assert fit.idn == pytest.approx(40e-6 + bump * ratio, rel=1e-9, abs=0)
    assert fit.misfit_max == pytest.approx(bump * (1 - 40e-12 * ratio), rel=1e-6, abs=0)


def test_pump_fit_refuses_swapped_signs():
    charges = [-q for q in pump_charges(LEADS)]
    with pytest.raises(BlocksimError, match="does not rise"):
        blocksim.fit_pump(LEADS, charges, [TRST] * len(LEADS))


@pytest.mark.parametrize("leads", [[100e-12, 200e-12, -50e-12], [-100e-12, -200e-12, 50e-12, 0.0]])
def test_pump_fit_needs_both_signs_twice(leads):
    with pytest.raises(BlocksimError, match="each sign"):
        blocksim.fit_pump(leads, pump_charges(leads), [TRST] * len(leads))


@pytest.mark.parametrize("overlap", [0.0, -1.0, 2e-9])
def test_pump_fit_refuses_an_overlap_that_is_no_reset_pulse(overlap):
    overlaps = [TRST] * (len(LEADS) - 1) + [overlap]
    with pytest.raises(BlocksimError, match="overlaps"):
        blocksim.fit_pump(LEADS, pump_charges(LEADS), overlaps)


def test_pump_fit_refuses_columns_of_unequal_length():
    with pytest.raises(BlocksimError):
        blocksim.fit_pump(LEADS, pump_charges(LEADS)[:-1], [TRST] * len(LEADS))


#----------------------------------------------------------------------
# Integrator
#----------------------------------------------------------------------
def drift_record(cint=0.21e-12, leak=1.2e-3, ios=-4e-9, charges=(20e-15, -40e-15), period=10e-9):
    """Windows and pulses of an exact integrator: dv/dt = 2 I_os / C - (lambda / T) v, steps 2 q / C."""
    decay = leak / period
    rest = 2 * ios / cint / decay

    def evolve(v, seconds):
        return rest + (v - rest) * math.exp(-decay * seconds)

    windows, pulses, v, now = [], [], 0.01, 0.0
    for index in range(len(charges) + 1):
        start, end = now + 10e-9, now + 50e-9
        v0 = evolve(v, start - now)
        v1 = evolve(v0, end - start)
        windows.append((start, end, v0, v1))
        if index < len(charges):
            instant = end + 5e-9
            v = evolve(v1, instant - end) + 2 * charges[index] / cint
            pulses.append((instant, charges[index]))
            now = instant
    return windows, pulses


def test_integrator_fit_recovers_capacitance_leak_and_offset():
    windows, pulses = drift_record()
    fit = blocksim.fit_integrator(windows, pulses)
    assert fit.cint == pytest.approx(0.21e-12, rel=1e-3, abs=0)
    assert fit.leak == pytest.approx(1.2e-3, rel=1e-2, abs=0)
    assert fit.ios == pytest.approx(-4e-9, rel=1e-2, abs=0)


def test_integrator_fit_gives_the_offset_its_sign():
    windows, pulses = drift_record(ios=+4e-9)
    assert blocksim.fit_integrator(windows, pulses).ios == pytest.approx(4e-9, rel=1e-2, abs=0)


def test_integrator_fit_refuses_a_pulse_that_moves_the_wrong_way():
    windows, pulses = drift_record()
    pulses[0] = (pulses[0][0], -pulses[0][1])
    with pytest.raises(BlocksimError, match="moved the output"):
        blocksim.fit_integrator(windows, pulses)


def test_integrator_fit_needs_windows_at_different_levels():
    windows, pulses = drift_record(charges=(1e-18, -1e-18))
    with pytest.raises(BlocksimError, match="spread"):
        blocksim.fit_integrator(windows, pulses)


def test_integrator_fit_refuses_a_negative_leak():
    windows, pulses = drift_record(leak=-1e-3)
    with pytest.raises(BlocksimError, match="leak"):
        blocksim.fit_integrator(windows, pulses)


def test_integrator_fit_needs_a_window_on_each_side_of_every_pulse():
    windows, pulses = drift_record()
    with pytest.raises(BlocksimError):
        blocksim.fit_integrator(windows[:-1], pulses)


#----------------------------------------------------------------------
# Line, reference path and flash
#----------------------------------------------------------------------
def test_line_steps_are_thermometer_differences():
    steps = [140e-12, 141e-12, 142e-12, 143e-12, 144e-12, 145e-12, 146e-12]
    delays = [1.0e-9] + list(1.0e-9 + np.cumsum(steps))
    assert blocksim.line_steps(delays) == pytest.approx(steps, abs=1e-18)


def test_line_steps_refuse_a_cell_that_adds_no_delay():
    steps = [140e-12, 141e-12, 0.0, 143e-12, 144e-12, 145e-12, 146e-12]
    delays = [1.0e-9] + list(1.0e-9 + np.cumsum(steps))
    with pytest.raises(BlocksimError, match="cell 3"):
        blocksim.line_steps(delays)


def test_line_steps_refuse_a_failed_measure():
    delays = [-1] + [1.0e-9 + 0.14e-9 * k for k in range(1, 8)]
    with pytest.raises(BlocksimError):
        blocksim.line_steps(delays)
    with pytest.raises(BlocksimError):
        blocksim.line_steps(delays[1:])


def test_ring_periods_refuse_a_stopped_ring():
    with pytest.raises(BlocksimError, match="stopped"):
        blocksim.ring_periods([-1] + [2.5e-9] * 7)
    with pytest.raises(BlocksimError, match="cell 5"):
        blocksim.ring_periods([2.2e-9] + [2.5e-9] * 4 + [2.1e-9] + [2.5e-9] * 2)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_reference_offsets_follow_the_alternate_select_in_either_order(order):
    references = [1496e-12, 1640e-12]
    selects = [0.0, 1.2]
    dref3, dref4 = blocksim.reference_offsets([references[i] for i in order], [selects[i] for i in order],
                                              0.6, 1066e-12)
    assert dref3 == pytest.approx(430e-12, abs=1e-18)
    assert dref4 == pytest.approx(574e-12, abs=1e-18)


@pytest.mark.parametrize("selects", [[1.2, 1.2], [0.0, 0.0], [0.0, 0.6]])
def test_reference_offsets_need_one_cycle_of_each(selects):
    with pytest.raises(BlocksimError):
        blocksim.reference_offsets([1496e-12, 1640e-12], selects, 0.6, 1066e-12)


def test_reference_offsets_refuse_a_stage_that_adds_no_delay():
    with pytest.raises(BlocksimError, match="did not delay"):
        blocksim.reference_offsets([1640e-12, 1496e-12], [0.0, 1.2], 0.6, 1066e-12)


def test_reference_offsets_refuse_a_failed_measure():
    with pytest.raises(BlocksimError):
        blocksim.reference_offsets([1496e-12, -1], [0.0, 1.2], 0.6, 1066e-12)
    with pytest.raises(BlocksimError):
        blocksim.reference_offsets([1496e-12, 1640e-12], [0.0, 1.2], 0.6, -1)


def test_zero_state_line_delay_takes_the_shift_of_the_line_input():
    # CLKA_LINE 0.4 ps later with ZERO high moves D(0) by as much
    delay = blocksim.zero_line_delay(1079e-12, [157.5e-12, 157.5e-12], [157.9e-12, 157.9e-12])
    assert delay == pytest.approx(1079.4e-12, abs=1e-18)
    assert blocksim.zero_line_delay(1079e-12, [158e-12, 158e-12], [157e-12, 157e-12]) == pytest.approx(1078e-12,
                                                                                                      abs=1e-18)


@pytest.mark.parametrize("inputs, zero_inputs", [([157e-12, -1], [158e-12, 158e-12]),
                                                 ([157e-12, 157e-12], [-1, 158e-12]),
                                                 ([157e-12, 157e-12], [300e-12, 300e-12])])
def test_zero_state_line_delay_refuses_a_failed_or_implausible_measure(inputs, zero_inputs):
    with pytest.raises(BlocksimError):
        blocksim.zero_line_delay(1079e-12, inputs, zero_inputs)


@pytest.mark.parametrize("starts, want", [([85e-12] * 8, 85e-12), ([80e-12] * 4 + [90e-12] * 4, 85e-12)])
def test_ring_start_is_the_mean_over_the_rings(starts, want):
    assert blocksim.ring_start(starts, 2.2e-9) == pytest.approx(want, abs=1e-18)


@pytest.mark.parametrize("starts", [[-1] + [85e-12] * 7, [85e-12] * 7 + [1.2e-9], [85e-12] * 7])
def test_ring_start_refuses_a_failed_or_missing_measure(starts):
    with pytest.raises(BlocksimError):
        blocksim.ring_start(starts, 2.2e-9)


def measures_of(line_delay0=1079e-12, shift=0.4e-12, zero_lag=6e-12):
    """Line and reference measures for parameters(), the zero state lagging by zero_lag."""
    line = {f"delay{c}": line_delay0 + 144e-12 * c for c in range(8)}
    line.update({f"period{k}": 2.2e-9 + (288e-12 if k else 0.0) for k in range(8)})
    line.update({f"start{k}": 85e-12 for k in range(8)})
    reference = {"reference0": 1509e-12, "reference1": 1653e-12, "select0": 0.0, "select1": 1.2,
                 "line_input0": 157.5e-12, "line_input1": 157.5e-12,
                 "zero_select0": 1.2, "zero_select1": 0.0,
                 "zero_line_input0": 157.5e-12 + shift, "zero_line_input1": 157.5e-12 + shift,
                 "half_supply": 0.6}
    reference["zero_reference0"] = 1653e-12 + shift + zero_lag
    reference["zero_reference1"] = 1509e-12 + shift + zero_lag
    return line, reference


@pytest.mark.parametrize("lag", [6e-12, -6e-12])
def test_zero_state_offsets_follow_their_own_cycles(monkeypatch, lag):
    line, reference = measures_of(zero_lag=lag)
    monkeypatch.setattr(blocksim, "fit_pump", lambda *args: blocksim.PumpFit(40e-6, 40e-6, 200e-12, 0, 0))
    monkeypatch.setattr(blocksim, "fit_integrator", lambda *args: blocksim.IntegratorFit(0.2e-12, 7e-4, 0.0, [0.2e-12]))
    monkeypatch.setattr(blocksim, "flash_thresholds", lambda taps: [0.08 * (k - 4) for k in range(1, 8)])
    params, _, _ = blocksim.parameters(line, reference, defaultdict(float), defaultdict(float))

    # conversion from the CLKB pin, zero step from the CLKA pin in the other order
    assert params["dref3"] == pytest.approx(430e-12, abs=1e-18)
    assert params["dref4"] == pytest.approx(574e-12, abs=1e-18)
    assert params["zref3"] == pytest.approx(430e-12 + lag, abs=1e-18)
    assert params["zref4"] == pytest.approx(574e-12 + lag, abs=1e-18)
    assert params["ring_start"] == pytest.approx(85e-12, abs=1e-18)


def test_thresholds_pair_each_tap_with_its_mirror():
    taps = [0.44 + 0.04 * k for k in range(1, 8)]
    assert blocksim.flash_thresholds(taps) == pytest.approx([0.08 * (k - 4) for k in range(1, 8)], abs=1e-12)


def test_thresholds_refuse_taps_in_reverse():
    taps = [0.76 - 0.04 * k for k in range(1, 8)]
    with pytest.raises(BlocksimError, match="rise"):
        blocksim.flash_thresholds(taps)


#----------------------------------------------------------------------
# Logs, decks and the parameter file
#----------------------------------------------------------------------
def test_measures_are_read_from_a_deck_log():
    found = blocksim.read_measures(read_case("blocksim_reference_log.txt"), blocksim.REFERENCE_MEASURES)
    assert found["reference0"] == pytest.approx(1.50926e-09, rel=1e-6, abs=0)
    assert found["select0"] == pytest.approx(6.296668e-08, rel=1e-6, abs=0)
    assert found["zero_reference1"] == pytest.approx(1.659714e-09, rel=1e-6, abs=0)
    assert found["zero_line_input0"] == pytest.approx(1.579079e-10, rel=1e-6, abs=0)
    assert found["half_supply"] == pytest.approx(0.6)
    assert blocksim.spice_errors(read_case("blocksim_reference_log.txt")) == []


def test_a_missing_measure_fails():
    with pytest.raises(BlocksimError, match="zero_reference1"):
        blocksim.read_measures(read_case("blocksim_missing_log.txt"), blocksim.REFERENCE_MEASURES)


def test_a_garbled_measure_fails():
    with pytest.raises(BlocksimError, match="unparsed"):
        blocksim.read_measures(read_case("blocksim_garbled_log.txt"), blocksim.REFERENCE_MEASURES)


def test_a_measure_printed_twice_fails():
    log = read_case("blocksim_reference_log.txt") + "zero_reference0 = 1.41E-09\n"
    with pytest.raises(BlocksimError, match="twice"):
        blocksim.read_measures(log, blocksim.REFERENCE_MEASURES)


def test_failed_measures_and_errors_void_a_log():
    errors = blocksim.spice_errors(read_case("blocksim_failed_log.txt"))
    assert any("failed!" in line for line in errors)
    assert any("Timestep too small" in line for line in errors)


@pytest.mark.parametrize("name", ["line", "reference", "pump", "integrator"])
def test_every_deck_takes_the_header_and_netlist(name):
    with open(os.path.join(blocksim.DECKS, f"{name}.sp")) as handle:
        deck = blocksim.fill_deck(handle.read(), "/h.spice", "/n.spice", 1.6, "/c")
    assert '.include "/h.spice"' in deck and '.include "/n.spice"' in deck
    assert "@" not in deck.replace("$&", "")


def test_a_deck_without_the_header_is_refused():
    with pytest.raises(BlocksimError, match="HEADER"):
        blocksim.fill_deck('.include "@NETLIST@"\n', "/h", "/n")
    with pytest.raises(BlocksimError, match="@SPARE@"):
        blocksim.fill_deck('.include "@HEADER@"\n.include "@NETLIST@"\n.include "@SPARE@"\n', "/h", "/n")


def test_parameter_file_holds_every_name_once():
    params = {name: 1e-12 * (index + 1) for index, name in enumerate(blocksim.NAMES)}
    text = blocksim.format_params(params, ["written by a test"])
    read = {}
    for line in text.splitlines():
        if line.startswith("#"):
            continue
        name, _, value = line.partition("=")
        assert name.strip() not in read
        read[name.strip()] = float(value)
    assert read == pytest.approx(params, rel=1e-6, abs=0)
    del params["lambda"]
    with pytest.raises(BlocksimError, match="lambda"):
        blocksim.format_params(params)


def test_main_fails_outside_sign_off(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert blocksim.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_main_fails_on_a_missing_header(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    told = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}
    for name, value in told.items():
        monkeypatch.setenv(name, value)
    assert blocksim.main([]) != 0
    assert "header.spice does not exist" in capsys.readouterr().err
    assert not (tmp_path / "model_params.txt").exists()


@pytest.mark.parametrize("corner, scale", [(("tt", 1.2, 27), 1.0), (("ff", 1.32, -20), 1.0), (("ff", 1.08, 105), 1.0),
                                           (("ss", 1.08, -20), 1.6), (("tt", 1.08, 27), 1.6), (("tt", 1.2, 105), 1.6),
                                           (("sf", 1.2, 27), 1.6)])
def test_sequences_stretch_wherever_the_line_may_be_slower(corner, scale):
    assert blocksim.stretch(*corner) == scale


def test_a_deck_whose_measure_fails_stops_the_run(tmp_path, monkeypatch):
    # a resistor deck that measures a crossing its ramp never reaches
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* empty header\n")
    netlist.write_text("* empty netlist\n")
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "reference.sp").write_text(read_case("blocksim_failing_deck.sp"))
    monkeypatch.setattr(blocksim, "DECKS", str(decks))
    with pytest.raises(BlocksimError, match="reference"):
        blocksim.run_deck("reference", str(tmp_path), str(header), str(netlist))
    assert (tmp_path / "model_reference.log").exists()


def test_write_params_needs_the_corner(monkeypatch, tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    with pytest.raises(BlocksimError, match="SIGNOFF_PROCESS"):
        blocksim.write_params(str(tmp_path), str(header), str(netlist))
    assert not (tmp_path / "model_params.txt").exists()


def typical_params(steps, ring_taus):
    params = {"period": 10e-9, "p0": 2.2e-9, "iup": 44e-6, "idn": 42e-6, "ios": 2e-9, "cint": 0.2e-12,
              "lambda": 7e-4, "trst": 200e-12, "dref3": 430e-12, "dref4": 574e-12, "zref3": 436e-12,
              "zref4": 580e-12, "ring_start": 85e-12}
    params.update({f"u{k}": step for k, step in enumerate(steps, start=1)})
    params.update({f"p{k}": 2.2e-9 + 2 * tau for k, tau in enumerate(ring_taus, start=1)})
    params.update({f"th{k}": 0.08 * (k - 4) for k in range(1, 8)})
    return params


@pytest.mark.parametrize("worst", [1, 6])
def test_ring_match_figure_is_the_worst_cell_wherever_it_sits(worst):
    steps = [144e-12] * 7
    ring_taus = [144.5e-12] * 7
    ring_taus[worst] = 147e-12
    line = {"delay0": 1e-9, **{f"start{k}": 85e-12 for k in range(8)}}
    results = blocksim.figures(typical_params(steps, ring_taus), line,
                               blocksim.PumpFit(44e-6, 42e-6, 200e-12, 0.0, 0.0),
                               blocksim.IntegratorFit(0.2e-12, 7e-4, 2e-9, [0.19e-12, 0.21e-12]), {"total": 1.0})
    assert results["tau_ring_match_pct"] == pytest.approx(3 / 144 * 100, rel=1e-9, abs=0)
    assert results["tau_ps"] == pytest.approx(144, rel=1e-9, abs=0)
    assert results["ios_up_ps"] == pytest.approx(2e-9 * 10e-9 / 43e-6 * 1e12, rel=1e-9, abs=0)
    assert results["cint_spread_pct"] == pytest.approx(10, rel=1e-9, abs=0)
    assert results["zero_shift_ps"] == pytest.approx(6, rel=1e-9, abs=0)


def test_run_timed_counts_its_own_process_alone(tmp_path):
    import threading
    # a busy process of another thread, ending while this idle one waits,
    # must not add its time to this one's
    other = threading.Thread(target=blocksim.run_timed,
                             args=(["python3", "-c", "x = sum(range(20_000_000))"], str(tmp_path), None))
    other.start()
    done, cpu = blocksim.run_timed(["python3", "-c", "import time; time.sleep(2); print('ok')"], str(tmp_path), None)
    other.join()
    assert done.returncode == 0 and done.stdout.strip() == "ok"
    assert 0 < cpu < 0.2


def test_run_timed_gives_the_exit_status(tmp_path):
    done, _ = blocksim.run_timed(["python3", "-c", "import sys; sys.exit(3)"], str(tmp_path), None)
    assert done.returncode == 3
