#!/usr/bin/env python3
"""Model bench measurement tests"""
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES_DIR = ROOT / "tests" / "cases"
RUN_DIR = ROOT / "build" / "tests" / "model_fixture"
sys.path.insert(0, str(ROOT / "tools"))
import calstats  # noqa: E402
import model_bench  # noqa: E402

FAILURES = []


def check(name, condition, detail=""):
    print(f"{'ok  ' if condition else 'FAIL'} {name}{': ' + detail if detail and not condition else ''}", flush=True)
    if not condition:
        FAILURES.append(name)


def close(value, expected, tolerance):
    return math.isclose(value, expected, rel_tol=tolerance, abs_tol=0.0)


def fails(name, action):
    """The action must raise BenchError"""
    try:
        action()
    except model_bench.BenchError as problem:
        check(name, True)
        return str(problem)
    check(name, False, "no error raised")
    return ""


def log_case(name):
    return (CASES_DIR / f"{name}.log").read_text()


def parameters(name):
    text = log_case(name)
    fallbacks = model_bench.check_log(text, name)
    return model_bench.slice_parameters(model_bench.block_values(text) | {"op_fallbacks": fallbacks})


def test_parameters():
    # known values, every slice different, Gm printed negative
    params = parameters("model_blocks_known")
    gms = [2.1e-6, 2.2e-6, 2.3e-6, 2.4e-6, 2.5e-6, 2.6e-6, 2.7e-6, 2.8e-6]
    offsets = [1.0e-3, -2.0e-3, 0.5e-3, -0.25e-3, 3.0e-3, -1.5e-3, 0.125e-3, -0.75e-3]
    check("gm per slice in order, as magnitudes", all(close(params[f"gm{k}"], gms[k], 1e-6) for k in range(8)),
          str([params[f"gm{k}"] for k in range(8)]))
    check("offset per slice in order, sign kept", all(close(params[f"vos{k}"], offsets[k], 1e-6) for k in range(8)),
          str([params[f"vos{k}"] for k in range(8)]))
    check("cin, cfb and cm as printed", close(params["cin"], 20e-12, 1e-6) and close(params["cfb"], 0.2e-12, 1e-6)
          and close(params["cm"], 40e-12, 1e-6))
    check("cp is the all-slice vg capacitance less cin and cfb", close(params["cp"], 21.3e-12 - 20.2e-12, 1e-6),
          f"{params['cp']:g}")
    check("co1 is the one-slice o1 capacitance less cm", close(params["co1"], 0.6e-12, 1e-6), f"{params['co1']:g}")
    check("ro1 is the inverse of the all-slice conductance", close(params["ro1"], 0.25e9, 1e-6), f"{params['ro1']:g}")
    check("cl is 4.5 pF plus the readout", close(params["cl"], 4.51e-12, 1e-6), f"{params['cl']:g}")
    check("stage 2 at the all-slice bias", close(params["gm_stage2"], 1.25e-6, 1e-6) and close(params["i2"], 1.08e-7, 1e-6)
          and close(params["vos_stage2"], -5e-4, 1e-6), f"{params['gm_stage2']:g} {params['i2']:g} {params['vos_stage2']:g}")
    offset, gain = model_bench.stage2_offset(model_bench.block_values(log_case("model_blocks_known")))
    check("stage-2 offset and gain from the line through the slices' points", close(offset, -5e-4, 1e-6) and close(gain, 200, 1e-6),
          f"{offset:g} {gain:g}")
    flat = {f"outdiff_{k}": 1e-5 * k for k in range(9)} | {f"s2diff_{k}": 1e-3 + 1e-6 * k for k in range(9)}
    offset, gain = model_bench.stage2_offset(flat)
    check("stage-2 offset of the all-slice point where the outputs stay balanced", close(offset, 1.008e-3, 1e-9) and gain is None,
          f"{offset:g} {gain}")
    falling = {f"outdiff_{k}": 0.01 * k for k in range(9)} | {f"s2diff_{k}": -1e-4 * k for k in range(9)}
    fails("a stage-2 gain of the wrong sign fails", lambda: model_bench.stage2_offset(falling))
    check("no name of the slice table is taken by stage 2", "gm2" in params and close(params["gm2"], 2.3e-6, 1e-6)
          and close(params["vos2"], 0.5e-3, 1e-6))

    # refused logs
    fails("a slice turned the other way fails", lambda: parameters("model_blocks_mixed_sign"))
    message = fails("a missing o1 conductance fails", lambda: parameters("model_blocks_missing"))
    check("the missing name is given", "go1_8" in message, message)
    fails("a garbled number fails", lambda: parameters("model_blocks_garbled"))
    fails("a line without '=' fails", lambda: parameters("model_blocks_no_equals"))
    message = fails("a transient stopped with a timestep too small fails", lambda: parameters("model_blocks_stopped"))
    check("the stop is quoted", "Timestep too small" in message, message)
    fails("a transient without its end mark fails", lambda: parameters("model_blocks_unfinished"))
    check("a block operating point reached by the fallback is counted",
          model_bench.check_log(log_case("model_blocks_no_op"), "fallback") == 1)
    check("a clean log counts no fallback", model_bench.check_log(log_case("model_blocks_known"), "clean") == 0)
    # the runs of block analyses take every slice once, all eight last
    covered = [k for first, last in model_bench.ANALYSES for k in range(first, last + 1)]
    check("the runs of block analyses take slices 0 to 8 once each", covered == list(range(9)), str(covered))
    check("the last run of block analyses holds all eight slices", model_bench.ANALYSES[-1][1] == 8)
    check("values of two runs join", model_bench.merged({"cm": 1.0}, {"cin": 2.0}, "runs") == {"cm": 1.0, "cin": 2.0})
    fails("a value printed by two runs fails", lambda: model_bench.merged({"cm": 1.0}, {"cm": 1.0}, "runs"))
    # the calibration transient and the block analyses as runs of their own
    known = log_case("model_blocks_known")
    transient_only = "\n".join(line for line in known.splitlines()
                                if line.startswith(("Circuit", "block_tstop", "block_transient_end", "ngspice")))
    analyses_only = "\n".join(line for line in known.splitlines()
                               if not line.startswith(("block_tstop", "block_transient_end")))
    check("a transient alone passes without block analyses",
          model_bench.check_log(transient_only, "transient", analyses=False) == 0)
    fails("a transient alone fails where the block analyses are due", lambda: model_bench.check_log(transient_only, "both"))
    check("block analyses alone pass without a transient",
          model_bench.check_log(analyses_only, "analyses", transient=False) == 0)
    fails("block analyses alone fail where the transient is due", lambda: model_bench.check_log(analyses_only, "both"))
    fails("block analyses without their end mark fail",
          lambda: model_bench.check_log(analyses_only.replace("block_analyses_end = 1", ""), "analyses", transient=False))
    no_op = log_case("model_blocks_no_op")
    check("a fallback of the block analyses alone is counted",
          model_bench.check_log(no_op.replace("block_transient_end", "x_end").replace("block_tstop", "x_tstop"),
                                "analyses", transient=False) == 1)
    wild = log_case("model_blocks_known").replace("block_vos_4 = 3.000000E-03", "block_vos_4 = 1.300000E-02")
    fails("an offset beyond the servo's range fails",
          lambda: model_bench.slice_parameters(model_bench.block_values(wild)))
    devices = "block_i2 = 1e-7\nblock_devices_end = 1\n"
    model_bench.check_devices_log(devices)
    check("a clean devices log passes", True)
    fails("a devices run whose operating point fell back fails",
          lambda: model_bench.check_devices_log("Warning: source stepping failed\nNote: Transient op started\n" + devices))
    fails("an unfinished devices run fails", lambda: model_bench.check_devices_log("block_i2 = 1e-7\n"))
    fails("a value printed twice fails", lambda: model_bench.block_values("block_cm = 1e-11\nblock_cm = 2e-11\n"))
    fails("a value that is not finite fails", lambda: model_bench.block_values("block_cm = nan\n"))


def test_ripple():
    # triangle of 2 mV and of 4 mV in the window, fourteen known decisions, flips 0, 3 and 5
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1]
    ripple, cmp, flips = model_bench.calibrated_ripple(CASES_DIR / "model_ripple_known", 0.6, 10e3, 3.002e-3)
    check("calibrated ripple of a 2 mV triangle", close(ripple, 2e-3, 1e-6), f"{ripple:g}")
    check("CMP of every cycle", cmp == bits, str(cmp))
    check("final flip word", flips == 41, str(flips))
    ripple, _, _ = model_bench.calibrated_ripple(CASES_DIR / "model_ripple_double", 0.6, 10e3, 3.002e-3)
    check("calibrated ripple of a 4 mV triangle", close(ripple, 4e-3, 1e-6), f"{ripple:g}")
    fails("a transient that ends before its stop time fails",
          lambda: model_bench.calibrated_ripple(CASES_DIR / "model_ripple_stopped", 0.6, 10e3, 3.002e-3))
    fails("a window less than 1 ms after DONE fails",
          lambda: model_bench.calibrated_ripple(CASES_DIR / "model_ripple_early", 0.6, 10e3, 2.4e-3))
    try:
        model_bench.calibrated_ripple(CASES_DIR / "no_such_case", 0.6, 10e3, 3.002e-3)
        check("a missing waveform file fails", False, "no error raised")
    except (model_bench.BenchError, ValueError):
        check("a missing waveform file fails", True)


def test_error_figure():
    check("error of a model 10 % high", close(model_bench.error_pct(1.1e-3, 1e-3), 10.0, 1e-9))
    check("error of a model 10 % low", close(model_bench.error_pct(0.9e-3, 1e-3), 10.0, 1e-9))
    check("error against the transistors, not the model", close(model_bench.error_pct(2e-3, 1e-3), 100.0, 1e-9))
    fails("a transistor ripple of zero fails", lambda: model_bench.error_pct(1e-3, 0.0))


def test_model_output():
    figures = model_bench.model_figures("compiling\nripple_cal_mv = 2.5\ncmp_cycle_1 = 1\n")
    check("model figures read", figures == {"ripple_cal_mv": 2.5, "cmp_cycle_1": 1.0}, str(figures))
    fails("a garbled model figure fails", lambda: model_bench.model_figures("ripple_cal_mv = 2.5x\n"))


def test_mismatch_zeroing():
    corner = CASES_DIR / "model_corner.lib"
    header = f".lib {corner} mos_tt_mismatch\n.lib {corner} cap_typ\n.option seed=3\n"
    lines = model_bench.zero_mismatch(header)
    expected = [".param fake_nmos_delvto_mm=0", ".param fake_nmos_dl_mm=0", ".param fake_pmos_delvto_mm=0"]
    check("every plain mismatch coefficient of the named section is zeroed", lines == expected, str(lines))
    check("a header without mismatch sections zeroes nothing", model_bench.zero_mismatch(f".lib {corner} mos_tt\n") == [])
    fails("a section missing from the library fails", lambda: model_bench.zero_mismatch(f".lib {corner} mos_ff_mismatch\n"))


def test_step_bound():
    deck = ROOT / "bench" / "model.sp"
    text = model_bench.compose(deck, Path("header.spice"), Path("cells.spice"), step="0.8u")
    check("the retry's step bound replaces the deck's", ".param tmax=0.8u\n" in text and ".param tmax=1u\n" not in text)
    text = model_bench.compose(deck, Path("header.spice"), Path("cells.spice"))
    check("the first run keeps the deck's 1 us bound", ".param tmax=1u\n" in text)
    fails("a deck without the bound's line fails", lambda: model_bench.set_param("tran 1u 1m\n", deck, "tmax", "1u", "0.8u"))
    stopped = "doAnalyses: TRAN:  Timestep too small; time = 0.00171028, timestep = 1.25e-18: cause unrecorded.\n"
    check("a stopped transient is recognised", model_bench.STOPPED.search("note\n" + stopped) is not None)
    check("a clean log is not taken for a stop", model_bench.STOPPED.search(log_case("model_blocks_known")) is None)
    note = model_bench.retry_note(stopped, "floor run")
    check("the rerun note gives the time of the stop", "at 1.7103 ms" in note and "floor run" in note, note)
    check("the rerun note does not repeat ngspice's error", "Timestep too small" not in note, note)


def test_deck():
    """The deck's own measurements on a linear stand-in with known parameters"""
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    (RUN_DIR / ".spiceinit").write_text("set num_threads=1\n")
    os.environ["SPICE_USERINIT_DIR"] = str(RUN_DIR)
    header = RUN_DIR / "header.spice"
    header.write_text("* fixture at 1.2 V\n.temp 27\n.param vdd=1.2\n")
    try:
        values, _ = model_bench.transistor_values(RUN_DIR, header, CASES_DIR / "model_fixture.spice")
        params = model_bench.slice_parameters(values)
    except model_bench.BenchError as problem:
        check("the deck runs on the stand-in", False, f"{problem}, see {RUN_DIR}")
        return
    check("the deck runs on the stand-in without fallback", values["op_fallbacks"] == 0)
    gms = [(21 + k) * 0.1e-6 for k in range(8)]
    offsets = [1.0e-3, -2.0e-3, 0.5e-3, -0.25e-3, 3.0e-3, -1.5e-3, 0.125e-3, -0.75e-3]
    check("Gm of each slice alone, twice the current through the short", all(close(params[f"gm{k}"], gms[k], 1e-3) for k in range(8)),
          str([params[f"gm{k}"] for k in range(8)]))
    # The slice also carries the stand-in's stage-2 offset over its o1 resistance, 0.2 uV.
    check("offset of each slice alone, with its sign", all(abs(params[f"vos{k}"] - offsets[k]) < 0.5e-6 for k in range(8)),
          str([params[f"vos{k}"] for k in range(8)]))
    expected = {"cin": 13.30668e-12, "cfb": 0.1301881e-12, "cm": 26.645e-12, "cp": 6.5631319e-12, "co1": 0.5e-12,
                "ro1": 2e10, "cl": 4.525e-12, "gm_stage2": 1.5e-6, "i2": 6.0375e-7, "vos_stage2": 5e-3}
    for name, value in expected.items():
        check(f"{name} of the stand-in", close(params[name], value, 2e-3), f"{params[name]:g} against {value:g}")


def test_calstats():
    # input devices of the slice, not of another subcircuit
    devices = calstats.input_devices((CASES_DIR / "calstats_slice.spice").read_text())
    check("NMOS input of the slice", devices["XMN1"] == ("lv", "nmos", 2.0, 2.0, 1), str(devices["XMN1"]))
    check("PMOS input with its copies", devices["XMP1"] == ("hv", "pmos", 6.0, 3.0, 2), str(devices["XMP1"]))
    fails("an input without a length fails",
          lambda: calstats.input_devices((CASES_DIR / "calstats_slice_no_length.spice").read_text()))
    fails("a slice without its PMOS input fails",
          lambda: calstats.input_devices((CASES_DIR / "calstats_slice_no_pmos.spice").read_text()))
    fails("a netlist without a slice fails", lambda: calstats.input_devices(".subckt other A B\n.ends other\n"))

    # the kit's coefficients by oxide and polarity
    kit = CASES_DIR / "calstats_kit"
    check("thin-oxide NMOS coefficient", calstats.pelgrom(kit, "lv", "nmos") == 0.004)
    check("thick-oxide PMOS coefficient", calstats.pelgrom(kit, "hv", "pmos") == 0.006)
    fails("a missing coefficient fails", lambda: calstats.pelgrom(kit, "hv", "svaricap"))

    # 2 mV and 1 mV a device, weighted by a Gm share of one quarter, then of three quarters
    sigma = calstats.slice_sigma(0.004, 4.0, 0.006, 36.0, 1e-6, 4e-6)
    check("offset sigma of a slice, NMOS share one quarter", close(sigma, 1.27475e-3, 1e-4), f"{sigma:g}")
    sigma = calstats.slice_sigma(0.004, 4.0, 0.006, 36.0, 3e-6, 4e-6)
    check("offset sigma of a slice, NMOS share three quarters", close(sigma, 2.15058e-3, 1e-4), f"{sigma:g}")
    fails("an NMOS Gm above the slice's fails", lambda: calstats.slice_sigma(0.004, 4.0, 0.006, 36.0, 5e-6, 4e-6))
    fails("a negative NMOS Gm fails", lambda: calstats.slice_sigma(0.004, 4.0, 0.006, 36.0, -1e-6, 4e-6))

    # draw count
    check("default draw count", calstats.draws_from({}) == calstats.DEFAULT_DRAWS)
    check("draw count from the environment", calstats.draws_from({"CALSTATS_DRAWS": "25"}) == 25)
    fails("a garbled draw count fails", lambda: calstats.draws_from({"CALSTATS_DRAWS": "2x5"}))
    fails("a draw count of zero fails", lambda: calstats.draws_from({"CALSTATS_DRAWS": "0"}))


def main():
    for test in (test_parameters, test_ripple, test_error_figure, test_model_output, test_mismatch_zeroing, test_step_bound, test_calstats, test_deck):
        print(f"{test.__name__}", flush=True)
        test()
    if FAILURES:
        sys.exit(f"{len(FAILURES)} model bench tests failed: {', '.join(FAILURES)}")
    print("all model bench tests passed")


if __name__ == "__main__":
    main()
