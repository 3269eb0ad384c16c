#!/usr/bin/env python3
"""Real-number model against the transistors of one mismatch sample"""
import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench" / "lib"))
from waveforms import calibration_cycles, read_columns, ripple_pp  # noqa: E402

DECK = ROOT / "bench" / "model.sp"
DEVICES = ROOT / "bench" / "model_devices.sp"
LEVELS = ("s2p", "outp", "outn", "vgp", "vbn")
SERVO_RANGE = 12e-3
SLICES = 8
CYCLES = 14
LOAD = 4.5e-12
SETTLE = 1e-3
ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                    r"Unable to open input file|^Too (few|many) parameters for subcircuit", re.M)
STOPPED = re.compile(r"^.*Timestep too small.*$", re.M)
RETRY_STEP = "0.8u"
NO_OPERATING_POINT = re.compile(r"source stepping failed|Transient op", re.I)
# folders of one sample's runs: the calibration transient, the block analyses
# on the same draw, and the run without mismatch
TRANSIENT = "calibration"
BLOCKS = "blocks"
FLOOR = "floor"
# slices of each run of block analyses, first and last, 8 meaning all eight;
# the last run gives the levels of the stand-alone devices
ANALYSES = ((0, 2), (3, 5), (6, 8))
# ngspice children still running, so that a failed bench stops them all
RUNNING = set()
RUNNING_LOCK = threading.Lock()


class BenchError(Exception):
    pass


def block_values(log_text):
    """Values that the deck echoes as 'block_NAME = number'"""
    values = {}
    for line in log_text.splitlines():
        if not line.strip().startswith("block_"):
            continue
        match = re.fullmatch(r"\s*block_(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise BenchError(f"unreadable line '{line.strip()}'")
        try:
            value = float(match[2])
        except ValueError:
            raise BenchError(f"not a number in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise BenchError(f"a value that is not finite in '{line.strip()}'")
        if match[1] in values:
            raise BenchError(f"block_{match[1]} printed twice")
        values[match[1]] = value
    return values


def need(values, name):
    if name not in values:
        raise BenchError(f"the deck printed no block_{name}")
    return values[name]


def slice_parameters(values):
    """Parameters of the interface that come from the transistors, from the deck's echoed values

    Gm is twice the current through the differential short of o1 over
    vgp - vgn (i(o1p) - i(o1n) with i(o1n) = -i(o1p)). Every slice must
    turn the same way and its quadrature part must stay small.
    """
    params = {}
    signs = set()
    for k in range(SLICES):
        gm = need(values, f"gm_{k}")
        quadrature = need(values, f"gmq_{k}")
        if abs(gm) < 1e-9:
            raise BenchError(f"slice {k} reads a Gm of {gm:g} S")
        if abs(quadrature) > 0.05 * abs(gm):
            raise BenchError(f"slice {k} has a quadrature Gm of {quadrature:g} S against {gm:g} S")
        signs.add(gm > 0)
        params[f"gm{k}"] = abs(gm)
        params[f"vos{k}"] = need(values, f"vos_{k}")
        if abs(params[f"vos{k}"]) > SERVO_RANGE:
            raise BenchError(f"slice {k} reads {params[f'vos{k}'] * 1e3:g} mV, beyond the servo's {SERVO_RANGE * 1e3:g} mV")
    if len(signs) != 1:
        raise BenchError("the slices' Gm differ in sign")

    # capacitances
    params["cin"] = need(values, "cin")
    params["cfb"] = need(values, "cfb")
    params["cm"] = need(values, "cm")
    params["cp"] = need(values, "cvg_8") - params["cin"] - params["cfb"]
    params["co1"] = need(values, "co1m_0") - params["cm"]
    params["cl"] = LOAD + need(values, "creadout")
    for name in ("cin", "cfb", "cm", "cp", "co1", "cl"):
        if params[name] <= 0:
            raise BenchError(f"{name} reads {params[name]:g} F")

    # o1 and stage 2
    conductance = need(values, "go1_8")
    if conductance <= 0:
        raise BenchError(f"o1 reads a conductance of {conductance:g} S")
    params["ro1"] = 1 / conductance
    params["gm_stage2"] = need(values, "gm2")
    params["i2"] = need(values, "i2")
    params["vos_stage2"], _ = stage2_offset(values)
    if params["gm_stage2"] <= 0 or params["i2"] <= 0:
        raise BenchError(f"stage 2 reads gm {params['gm_stage2']:g} S and i2 {params['i2']:g} A")
    return params


def stage2_offset(values):
    """Stage-2 input offset at balanced outputs, and the stage-2 gain, from the operating points of the slices

    The servo leaves the outputs 100 times the enabled slices' offset apart,
    so s2p - s2n at each operating point reads the offset plus the output
    difference over the stage-2 gain. A straight line through the nine
    points gives both. Where the outputs differ by less than 1 mV in every
    point, the gain cannot be read and that error is below 1 mV over the gain.
    """
    points = [(need(values, f"outdiff_{k}"), need(values, f"s2diff_{k}")) for k in range(SLICES + 1)]
    outputs = [x for x, _ in points]
    if max(outputs) - min(outputs) < 1e-3:
        return need(values, f"s2diff_{SLICES}"), None
    mean_x = sum(outputs) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / sum((x - mean_x) ** 2 for x in outputs)
    if slope <= 0:
        raise BenchError(f"stage 2 reads a gain of {1 / slope if slope else float('inf'):g} from the slices' operating points")
    return mean_y - slope * mean_x, 1 / slope


def check_log(text, what, transient=True, analyses=True):
    """Fail on an ngspice error or an unfinished part; count the operating points reached by the fallback

    A log of the calibration transient must hold its start and end, and a
    log of the block analyses their end. ngspice falls back to a transient
    operating point where gmin and source stepping fail. Such a point of a
    slice alone is kept and counted, because the readout is disabled there
    and the controller's outputs are low, so no latch is left to settle, and
    on mismatch sample 2 of the extracted array it read the same offset as
    mc_cal's converged point within 1 nV.
    """
    found = ERRORS.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.start())]
        raise BenchError(f"{what}: ngspice reports '{line.strip()}'")
    end = 0
    if transient:
        start = text.find("block_tstop")
        if start < 0:
            raise BenchError(f"{what}: the transient never started")
        end = text.find("block_transient_end", start)
        if end < 0:
            raise BenchError(f"{what}: the transient did not finish")
    if analyses and "block_analyses_end" not in text[end:]:
        raise BenchError(f"{what}: the block analyses did not finish")
    return text.count("Transient op finished", end)


def check_devices_log(text):
    """Fail on an ngspice error, a fallback operating point or a run that did not finish"""
    found = ERRORS.search(text) or NO_OPERATING_POINT.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.start())]
        raise BenchError(f"devices run: ngspice reports '{line.strip()}'")
    if "block_devices_end" not in text:
        raise BenchError("devices run: the deck did not finish")


def calibrated_ripple(folder, threshold, fclk, tstop):
    """Calibrated ripple, CMP of every cycle and the final flip bits, measured as mc_cal measures them"""
    outputs = read_columns(folder / "outputs.txt", ("time", "outp", "outn", "cal", "done"))
    names = ("time", "clk", "rst_n", "cal", "cmp") + tuple(f"flp{k}" for k in range(SLICES))
    decisions = read_columns(folder / "decisions.txt", names)
    time = outputs["time"]
    if time[-1] < tstop * (1 - 1e-6):
        raise BenchError(f"the transient stopped at {time[-1] * 1e3:.4f} ms, before {tstop * 1e3:.4f} ms")
    cycles, final, cal_end = calibration_cycles(decisions, threshold, 1 / fclk)
    if len(cycles) != CYCLES:
        raise BenchError(f"calibration ran {len(cycles)} cycles, not {CYCLES}")
    start = time[-1] - 3 / fclk
    if start < cal_end + SETTLE - 1e-9:
        raise BenchError(f"the calibrated window starts {1e3 * (start - cal_end):.3f} ms after DONE, not 1 ms")
    difference = [p - n for p, n in zip(outputs["outp"], outputs["outn"])]
    ripple = ripple_pp(time, difference, start, 3, 1 / fclk)
    return ripple, [int(high) for high, _ in cycles], sum(1 << k for k, bit in enumerate(final) if bit)


def zero_mismatch(header_text):
    """'.param NAME=0' for every mismatch coefficient of the kit's mismatch libraries that the header names

    Only top-level parameters whose value is a plain number are set. Mismatch
    that a library draws inside a subcircuit (the MIM area term) stays drawn.
    """
    names = []
    for path, section in re.findall(r"(?im)^\.lib\s+(\S+)\s+(\S+_mismatch)\s*$", header_text):
        library = Path(path.strip("\"'"))
        text = library.read_text(errors="replace")
        body = re.search(rf"(?ims)^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text)
        if not body:
            raise BenchError(f"{library} has no section {section}")
        for include in re.findall(r"(?im)^\s*\.include\s+(\S+)", body[1]):
            source = library.parent / include.strip("\"'")
            depth = 0
            for line in source.read_text(errors="replace").splitlines():
                word = line.strip().lower()
                depth += word.startswith(".subckt") - word.startswith(".ends")
                match = re.fullmatch(r"\.param\s+(\w+_mm)\s*=\s*[-+0-9.eE]+\s*", line.strip(), re.I)
                if match and depth == 0 and match[1] not in names:
                    names.append(match[1])
    return [f".param {name}=0" for name in names]


def set_param(body, deck, name, default, value):
    """The deck with its one line '.param NAME=DEFAULT' set to VALUE"""
    line = f".param {name}={default}\n"
    if body.count(line) != 1:
        raise BenchError(f"{deck} must hold exactly one line '{line.strip()}'")
    return body.replace(line, f".param {name}={value}\n")


def compose(deck, header, netlist, before=(), blocks=None, step=None, calib=None, slices=None):
    """Deck text: its title, the header, the given lines, the netlist, then the deck

    The netlist comes before the deck's own includes, because ngspice keeps
    the first definition of a subcircuit.
    """
    body = deck.read_text().replace("$ROOT", str(ROOT))
    if blocks is not None:
        body = set_param(body, deck, "blocks", "1", int(blocks))
    if calib is not None:
        body = set_param(body, deck, "calib", "1", int(calib))
    if slices is not None:
        body = set_param(body, deck, "slicefirst", "0", int(slices[0]))
        body = set_param(body, deck, "slicelast", "8", int(slices[1]))
    if step is not None:
        body = set_param(body, deck, "tmax", "1u", step)
    title, rest = body.split("\n", 1)
    return "\n".join([title, f".include {header}", *before, f".include {netlist}", rest])


def retry_note(line, what):
    """Progress line for a rerun, with the time of the stop but not ngspice's words

    signoff voids a run whose output repeats an ngspice error, and the rerun
    that follows is a run of its own, so the note gives only where the
    first one stopped. The stopped log stays beside the rerun as stopped.log.
    """
    moment = re.search(r"time\s*=\s*([-+0-9.eE]+)", line)
    where = f" at {1e3 * float(moment[1]):.5g} ms" if moment else ""
    return f"model bench: the {what} stopped{where} (see stopped.log), so it runs again with a 0.8 us step bound"


def run_deck(folder, text_with_step, what):
    """Exit code, CPU seconds and retries of a deck run, with one retry after a stopped transient

    A transient of this circuit can stop with a timestep too small within
    microseconds of a clock edge, and such a stop moves whenever any event
    timing moves. The deck is then run once more under a step bound of 0.8 us
    in place of 1 us, and the stopped log is kept beside it.
    """
    code, seconds = wait_cpu(run_ngspice(folder, text_with_step(None)))
    log = folder / "run.log"
    stopped = STOPPED.search(log.read_text(errors="replace"))
    if not stopped:
        return code, seconds, 0
    log.rename(folder / "stopped.log")
    print(retry_note(stopped[0], what), flush=True)
    code, more = wait_cpu(run_ngspice(folder, text_with_step(RETRY_STEP)))
    return code, seconds + more, 1


def transistor_values(folder, header, netlist):
    """Values of the calibration transient, the block analyses and the stand-alone devices, and their CPU seconds

    The transient and the block analyses, shared out as ANALYSES says, run
    side by side as ngspice runs of the same netlist under the same header,
    so they see the same mismatch draw. The stand-alone devices follow the
    run that holds all eight slices, at its levels.
    """
    def calibration():
        print(f"model bench: calibration transient in {folder / TRANSIENT}", flush=True)
        code, seconds, retries = run_deck(
            folder / TRANSIENT, lambda step: compose(DECK, header, netlist, blocks=False, step=step), "calibration transient")
        if code != 0:
            raise BenchError(f"ngspice of the calibration transient exited with {code}")
        print(f"model bench: calibration transient finished after {seconds:.0f} CPU-s", flush=True)
        text = (folder / TRANSIENT / "run.log").read_text(errors="replace")
        check_log(text, "calibration transient", analyses=False)
        return block_values(text) | {"retries": retries}, seconds

    def analyses(first, last):
        where = folder / BLOCKS / f"slices_{first}_{last}"
        print(f"model bench: block analyses of slices {first} to {last} in {where}", flush=True)
        deck = compose(DECK, header, netlist, calib=False, slices=(first, last))
        code, seconds = wait_cpu(run_ngspice(where, deck))
        if code != 0:
            raise BenchError(f"ngspice of the block analyses of slices {first} to {last} exited with {code}")
        print(f"model bench: block analyses of slices {first} to {last} finished after {seconds:.0f} CPU-s", flush=True)
        text = (where / "run.log").read_text(errors="replace")
        fallbacks = check_log(text, f"block analyses of slices {first} to {last}", transient=False)
        values = block_values(text)
        values.pop("analyses_end")
        return values, fallbacks, seconds

    def devices(values):
        levels = [f".param level_{name}={need(values, 'level_' + name):.9g}" for name in LEVELS]
        print(f"model bench: stand-alone devices in {folder / 'devices'}", flush=True)
        code, seconds = wait_cpu(run_ngspice(folder / "devices", compose(DEVICES, header, netlist, levels)))
        if code != 0:
            raise BenchError(f"ngspice of the devices run exited with {code}")
        text = (folder / "devices" / "run.log").read_text(errors="replace")
        check_devices_log(text)
        return block_values(text), seconds

    def last_analyses():
        values, fallbacks, seconds = analyses(*ANALYSES[-1])
        more, more_seconds = devices(values)
        return merged(values, more, "the block analyses and the devices run"), fallbacks, seconds + more_seconds

    jobs = [calibration] + [lambda span=span: analyses(*span) for span in ANALYSES[:-1]] + [last_analyses]
    (transient, tran_seconds), *parts = run_side_by_side(*jobs)
    values = {"op_fallbacks": sum(fallbacks for _, fallbacks, _ in parts)}
    for part, _, _ in parts:
        values = merged(values, part, "runs of block analyses")
    values = merged(values, transient, "the calibration transient and the block analyses")
    return values, tran_seconds + sum(seconds for _, _, seconds in parts)


def merged(values, more, what):
    """The union of two runs' values, which must not share a name"""
    twice = sorted(set(values) & set(more))
    if twice:
        raise BenchError(f"{what} both printed {', '.join(twice)}")
    return values | more


def run_side_by_side(*jobs):
    """Results of the jobs, run in threads at once; the first failure stops every ngspice child and is raised"""
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(job) for job in jobs]
        try:
            return [future.result() for future in futures]
        except BaseException:
            stop_children()
            raise


def stop_children():
    with RUNNING_LOCK:
        for process in RUNNING:
            if process.poll() is None:
                process.kill()


def run_ngspice(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    log = open(folder / "run.log", "w")
    environment = dict(os.environ, ROOT=str(ROOT))
    # Buffer by line, so that the echoed values and ngspice's notes keep their order in the log.
    with RUNNING_LOCK:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=environment)
        RUNNING.add(process)
    log.close()
    return process


def wait_cpu(process):
    """Exit code and CPU seconds of a finished child"""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    with RUNNING_LOCK:
        RUNNING.discard(process)
    return process.returncode, usage.ru_utime + usage.ru_stime


def model_figures(text):
    """The 'name = number' lines of the model's runner"""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise BenchError(f"the model printed '{line.strip()}'") from None
    return figures


def error_pct(model, transistors):
    if transistors <= 0:
        raise BenchError(f"the transistors' calibrated ripple reads {transistors:g}")
    return 100 * abs(model - transistors) / transistors


def write_params(path, params):
    lines = [f"{name} = {value:.9g}" for name, value in params.items()]
    path.write_text("\n".join(lines) + "\n")


def main():
    # find the sample
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as problem:
        sys.exit(f"model bench: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set ({problem})")

    try:
        # transistors of this sample and, with mismatch, the run without it, side by side
        header_text = header.read_text()
        mismatch = re.search(r"(?im)^\.lib\s+\S+\s+\S+_mismatch\s*$", header_text) is not None
        zeros = zero_mismatch(header_text) if mismatch else []
        if mismatch and not zeros:
            raise BenchError("the header names mismatch libraries without coefficients")

        def floor_run():
            print(f"model bench: floor run with {len(zeros)} mismatch coefficients at zero in {folder / FLOOR}", flush=True)
            code, cpu, retries = run_deck(
                folder / FLOOR, lambda step: compose(DECK, header, netlist, zeros, blocks=False, step=step), "floor run")
            if code != 0:
                raise BenchError(f"ngspice of the floor run exited with {code}")
            print(f"model bench: floor run finished after {cpu:.0f} CPU-s", flush=True)
            return cpu, retries

        seconds = {}
        if mismatch:
            (values, seconds["blocks"]), (seconds["floor"], retries) = run_side_by_side(
                lambda: transistor_values(folder, header, netlist), floor_run)
            values["retries"] += retries
        else:
            values, seconds["blocks"] = transistor_values(folder, header, netlist)

        # transistor figures
        params = {"fclk": 10e3}
        params |= slice_parameters(values)
        tstop = need(values, "tstop")
        threshold = 0.5 * vdd
        ripple_tran, cmp_tran, flips_tran = calibrated_ripple(folder / TRANSIENT, threshold, params["fclk"], tstop)
        if mismatch:
            floor_log = (folder / FLOOR / "run.log").read_text(errors="replace")
            check_log(floor_log, "floor run", analyses=False)
            floor, _, _ = calibrated_ripple(folder / FLOOR, threshold, params["fclk"], need(block_values(floor_log), "tstop"))
        else:
            floor = ripple_tran
        params["floor"] = floor
        params |= {"tidle": 0.0, "trst": 20e-6, "tsettle": SETTLE}
        write_params(folder / "model.params", params)

        # model on the same parameters
        print("model bench: running the model", flush=True)
        done = subprocess.run([sys.executable, str(ROOT / "tools" / "run_model.py"), "--params", str(folder / "model.params"),
                               "--out", str(folder / "model")], cwd=ROOT, capture_output=True, text=True)
        (folder / "model.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise BenchError(f"the model failed ({done.returncode}): {(done.stderr or done.stdout).strip()[-400:]}")
        figures = model_figures(done.stdout)
        if "ripple_cal_mv" not in figures:
            raise BenchError("the model printed no ripple_cal_mv")
        missing = [k for k in range(1, CYCLES + 1) if f"cmp_cycle_{k}" not in figures]
        if missing:
            raise BenchError(f"the model printed no CMP for cycle {', '.join(map(str, missing))}")
        cmp_model = [int(figures[f"cmp_cycle_{k}"]) for k in range(1, CYCLES + 1)]
        ripple_model = 1e-3 * figures["ripple_cal_mv"]
        error = error_pct(ripple_model, ripple_tran)
    except (OSError, ValueError, BenchError) as problem:
        sys.exit(f"model bench failed: {problem}")

    # report
    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    for k, (tran, model) in enumerate(zip(cmp_tran, cmp_model), start=1):
        print(f"cmp_tran_cycle_{k} = {tran}")
        print(f"cmp_model_cycle_{k} = {model}")
    print(f"cmp_cycles_differ = {sum(a != b for a, b in zip(cmp_tran, cmp_model))}")
    print(f"flip_word_tran = {flips_tran}")
    if "flip_word" in figures:
        print(f"flip_word_model = {int(figures['flip_word'])}")
    for name, value in seconds.items():
        print(f"cpu_{name}_s = {value:.1f}")
    gain = stage2_offset(values)[1]
    if gain is not None:
        print(f"stage2_gain = {gain:.4g}")
    print(f"ro1_slice0 = {1 / need(values, 'go1_0'):.6g}")
    print(f"op_fallbacks = {values['op_fallbacks']}")
    print(f"transient_retries = {values['retries']}")
    print(f"floor_mv = {1e3 * floor:.4g}")
    print(f"ripple_tran_mv = {1e3 * ripple_tran:.4g}")
    print(f"ripple_model_mv = {1e3 * ripple_model:.4g}")
    print(f"ripple_error_pct = {error:.4g}")


if __name__ == "__main__":
    main()
