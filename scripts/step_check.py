"""Check the benches' simulation steps against the same decks at a fine step."""
import argparse
import concurrent.futures
import glob
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/delay_generator.toml"
OUT = "build/step_check"
REFERENCE_TRAN = "10p"
REFERENCE_DC = "0.5m"

# command benches that build their decks from plain decks, with spaces between them
COMMAND_DECKS = {"trim": "benches/delay.sp", "jitter": "benches/jitter.sp benches/jitter_noise.sp",
                 "trim_loop": "benches/trim_loop.sp benches/delay.sp"}

TRAN = re.compile(r"(?im)^([ \t]*\.?tran[ \t]+)(\S+)")
DC = re.compile(r"(?im)^([ \t]*\.?dc[ \t]+\S+[ \t]+\S+[ \t]+\S+[ \t]+)(\S+)")

# lines 'name = number' as signoff reads them from a run's logs
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
LOGS = ("run.log", "command.log", "post.log")

# tolerance rule
TIME_FLOOR_S = 0.5e-12
RELATIVE = 1e-3
TIME_UNITS = {"ns": 1e-9, "ps": 1e-12, "us": 1e-6}
# the decks' own transient measures, which ngspice prints in seconds
SECONDS = {"td", "t_start", "t_stop", "t_cross", "t_dis"}
COUNTS = {"code", "pulse_errors", "triggers", "python_code", "code_difference"}
# A figure that sits near zero by construction is judged against 0.1 % of the
# larger of the figures it is made from, because 0.1 % of itself is below the
# resolution of either part. TRIP parked near VSS is judged against its swing,
# which RAMP parked at VDD gives.
DIFFERENCES = {"hold_excess_ua": ("held_idd_ua", "rest_idd_ua"), "held_trip_max_v": ("held_ramp_min_v",)}
# A figure that is itself a small relative change, held under a limit by its
# bench, is judged against 0.1 % of that limit, in the figure's own unit: the
# jitter bench fails when starting its window integral a decade higher moves it
# by 0.1 % or more (benches.noise.SETTLED), and prints that move near 1e-5 %.
LIMITED = {"window_moves_pct": 0.1}


class CheckError(Exception):
    pass


# deck steps

def with_steps(text, tran=REFERENCE_TRAN, dc=REFERENCE_DC):
    """The deck with the step of every transient and DC sweep replaced."""
    text = TRAN.sub(lambda match: match.group(1) + tran, text)
    return DC.sub(lambda match: match.group(1) + dc, text)


def steps_of(text):
    """The transient and DC sweep steps of a deck, in order."""
    found = [(match.start(), "tran", match.group(2)) for match in TRAN.finditer(text)]
    found += [(match.start(), "dc", match.group(2)) for match in DC.finditer(text)]
    return [(kind, step) for _, kind, step in sorted(found)]


def bench_decks(root, config=CONFIG):
    with open(os.path.join(root, config), "rb") as handle:
        entries = tomllib.load(handle).get("bench", [])
    decks = {entry["name"]: entry["deck"] for entry in entries if "deck" in entry}
    return decks | COMMAND_DECKS


# reference tree

def tree_files(root):
    """The files of the working tree that git tracks or would track, as they stand now."""
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=root,
                            check=True, capture_output=True).stdout.decode()
    return [name for name in listed.split("\0") if name and os.path.isfile(os.path.join(root, name))]


def reference_tree(root, folder):
    """A copy of the tree and its built netlists and layouts, with every bench at the reference step."""
    if os.path.exists(folder):
        shutil.rmtree(folder)
    for name in tree_files(root):
        os.makedirs(os.path.join(folder, os.path.dirname(name)), exist_ok=True)
        shutil.copy2(os.path.join(root, name), os.path.join(folder, name))
    for built in ("build/netlist", "build/layout"):
        if not os.path.isdir(os.path.join(root, built)):
            raise CheckError(f"{built} is missing; run make netlists layout")
        shutil.copytree(os.path.join(root, built), os.path.join(folder, built))
    for deck in glob.glob(os.path.join(folder, "benches", "*.sp")):
        with open(deck) as handle:
            text = handle.read()
        with open(deck, "w") as handle:
            handle.write(with_steps(text))


# runs

def simulate(tree, bench, corner, out):
    """One signoff sim of a bench at a corner; returns its figures by run and the CPU seconds it took."""
    os.makedirs(os.path.dirname(out), exist_ok=True)
    # mismatch rows are left out, since a step acts on every sample alike
    argv = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", os.path.abspath(out), "-j", "1",
            "--samples", "0"]
    log_path = out + ".log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(argv, cwd=tree, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    with open(log_path) as handle:
        text = handle.read()
    # signoff exits 1 for a missed row too, so a run's fault is read from its summary line
    if process.returncode not in (0, 1) or "Not a sign-off." not in text:
        raise CheckError(f"signoff sim {bench} at {corner} did not finish, see {log_path}")
    summaries = [line.split(": ", 1)[1] for line in text.splitlines()
                 if line.startswith(bench + " ") and ": " in line]
    if not summaries:
        raise CheckError(f"signoff sim {bench} at {corner} reported no run, see {log_path}")
    for summary in summaries:
        if not re.match(r"[A-Za-z_]\w*=", summary):
            raise CheckError(f"{bench} at {corner}: {summary}")
    return run_figures(os.path.join(out, "spec", bench)), seconds


def run_figures(folder):
    """{run: {name: [values]}} from the logs of every run folder of a bench."""
    runs = sorted(entry for entry in os.listdir(folder) if os.path.isdir(os.path.join(folder, entry))) \
        if os.path.isdir(folder) else []
    if not runs:
        raise CheckError(f"no run folder in {folder}")
    figures = {}
    for run in runs:
        texts = []
        for name in LOGS:
            path = os.path.join(folder, run, name)
            if os.path.exists(path):
                with open(path, errors="replace") as handle:
                    texts.append(handle.read())
        if not texts:
            raise CheckError(f"{folder}/{run} holds no log")
        figures[run] = read_figures("\n".join(texts), f"{folder}/{run}")
    return figures


def read_figures(text, where):
    """{name in lower case: [values in printed order]}; a value that is neither a number nor nan fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        word = match.group(2)
        # nan is what a post prints for an edge that never came, and stands as a value
        if not (NUMBER.fullmatch(word) or word.lower() == "nan"):
            raise CheckError(f"{where}: unparsed figure line {line.strip()!r}")
        found.setdefault(match.group(1).lower(), []).append(float(word))
    if not found:
        raise CheckError(f"{where}: no figure printed")
    return found


# comparison

def base_name(name):
    """The name without its code (rms_code16_ps is rms_ps)."""
    return re.sub(r"_code\d+(?=_|$)", "", name)


def tolerance(name, reference, parts=None):
    """Allowed difference from the reference value of a figure; parts holds the run's reference figures."""
    base = base_name(name)
    if base in COUNTS:
        return 0.0
    if base in DIFFERENCES:
        missing = [part for part in DIFFERENCES[base] if part not in (parts or {})]
        if missing:
            raise CheckError(f"{name} needs {', '.join(missing)} for its tolerance")
        return RELATIVE * max(abs(parts[part][-1]) for part in DIFFERENCES[base])
    if base in LIMITED:
        return RELATIVE * LIMITED[base]
    relative = RELATIVE * abs(reference)
    if base in SECONDS:
        return max(relative, TIME_FLOOR_S)
    # the unit stands among the words of the name (error_ps_code0_low3p0)
    units = [word for word in name.split("_") if word in TIME_UNITS]
    if units:
        return max(relative, TIME_FLOOR_S / TIME_UNITS[units[0]])
    return relative


def compare(reference, chosen):
    """Rows (run, name, reference, chosen, tolerance, within) of every printed value, and the problems found.

    A run or a figure that stands in one set alone, or a differing number of
    values under one name, is a problem, since nothing can be compared there.
    """
    rows, problems = [], []
    for run in sorted(set(reference) | set(chosen)):
        if run not in reference or run not in chosen:
            problems.append(f"run {run} is missing at the {'reference' if run not in reference else 'chosen'} step")
            continue
        ours, theirs = chosen[run], reference[run]
        for name in sorted(set(theirs) | set(ours)):
            if name not in theirs or name not in ours:
                problems.append(f"{run}: {name} is missing at the {'reference' if name not in theirs else 'chosen'} step")
                continue
            if len(theirs[name]) != len(ours[name]):
                problems.append(f"{run}: {name} printed {len(theirs[name])} times at the reference step "
                                f"and {len(ours[name])} times at the chosen step")
                continue
            for fine, coarse in zip(theirs[name], ours[name]):
                try:
                    allowed = tolerance(name, fine, theirs)
                except CheckError as error:
                    problems.append(f"{run}: {error}")
                    break
                if math.isnan(fine) or math.isnan(coarse):
                    within = math.isnan(fine) and math.isnan(coarse)
                else:
                    within = abs(coarse - fine) <= allowed
                rows.append((run, name, fine, coarse, allowed, within))
    return rows, problems


# record

def cell(value):
    return f"{value:.7g}"


def table(header, lines):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *lines)]
    rule = " ".join("=" * width for width in widths)
    text = [rule, " ".join(str(item).ljust(width) for item, width in zip(header, widths)).rstrip(), rule]
    text += [" ".join(str(item).ljust(width) for item, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(text + [rule])


def describe_run(root):
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True).stdout.strip()
    return f"commit {head}" + " with uncommitted changes" * bool(dirty)


def record(root, benches, corners, steps, results, verdict):
    lines = ["Simulation steps", "================", "",
             f"Generated by scripts/step_check.py (``make step-check``) from the tree at {describe_run(root)}.", "",
             "The transient and DC sweep steps of the benches below were chosen with this check, and the other "
             "benches keep their habitual steps. "
             "Each bench is run through ``signoff sim`` at each corner twice, once as it stands and once in a copy "
             f"of the tree with every transient at a {REFERENCE_TRAN[:-1]} ps step and every DC sweep at a "
             f"{REFERENCE_DC[:-1]} mV step, "
             "and every value that either run prints under a name is compared. "
             "A value passes when it lies within 0.1 % of its reference, or within 0.5 ps for a time where that is "
             "larger. Counts and codes must be equal. "
             "The hold current excess (``hold_excess_ua``) is the held current less the rest current and sits near "
             "zero, so it is held to 0.1 % of the larger of those two currents. "
             "The highest TRIP while a trigger is held (``held_trip_max_v``) sits near VSS, so it is held to 0.1 % "
             "of its swing, which the held ramp's level at VDD (``held_ramp_min_v``) gives. "
             "The move of the jitter bench's window integral when it starts a decade higher (``window_moves_pct``) "
             "sits near 1e-5 % and the bench fails it at 0.1 %, so it is held to 0.1 % of that limit. "
             "A value printed as nan (a trigger that gave no output edge) must be nan in both runs. "
             "A missing, failed or unreadable figure fails the check.", ""]

    lines += ["Steps", "-----", ""]
    lines += [table(["Bench", "Deck", "Steps", "Reference"],
                    [[bench, deck, " ".join(f"{kind} {step}" for kind, step in found),
                      " ".join(f"{kind} {REFERENCE_TRAN if kind == 'tran' else REFERENCE_DC}" for kind, _ in found)]
                     for bench, (deck, found) in steps.items()]), ""]

    lines += ["CPU time", "--------", "",
              "CPU seconds (user and system) of each ``signoff sim`` run, with its layout extraction and its "
              "ngspice runs.", ""]
    lines += [table(["Bench", "Corner", "Chosen step (s)", "Reference step (s)"],
                    [[bench, corner, f"{results[bench, corner]['seconds'][0]:.1f}",
                      f"{results[bench, corner]['seconds'][1]:.1f}"]
                     for bench in benches for corner in corners]), ""]

    lines += ["Figures", "-------", "",
              "Each run is named by its signoff folder (corner and condition). "
              "Times are in the unit of their name, or in seconds for the decks' own measures.", ""]
    for bench in benches:
        lines += [bench, "~" * len(bench), ""]
        for corner in corners:
            result = results[bench, corner]
            lines += [table(["Run", "Figure", "Reference", "Chosen", "Difference", "Tolerance", "Result"],
                            [[f"``{run}``", f"``{name}``", cell(fine), cell(coarse), cell(coarse - fine), cell(allowed),
                              "pass" if within else "FAIL"]
                             for run, name, fine, coarse, allowed, within in result["rows"]]), ""]
            lines += [f"Problem at {corner}: ``{problem}``" for problem in result["problems"]]
            lines += [""] * bool(result["problems"])
    lines += ["Result", "------", "", verdict, ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--corners", default="tt,slow")
    parser.add_argument("--jobs", type=int, default=3, help="signoff sim runs at once, one ngspice each")
    parser.add_argument("--record", help="reStructuredText file for the result")
    args = parser.parse_args()
    corners = args.corners.split(",")

    decks = bench_decks(ROOT)
    unknown = [bench for bench in args.benches if bench not in decks]
    if unknown:
        print(f"step check: no deck known for {', '.join(unknown)}", file=sys.stderr)
        return 1
    steps = {}
    for bench in args.benches:
        found = []
        for deck in decks[bench].split():
            with open(os.path.join(ROOT, deck)) as handle:
                found += steps_of(handle.read())
        steps[bench] = (decks[bench], found)

    out = os.path.join(ROOT, OUT)
    tree = os.path.join(out, "tree")
    reference_tree(ROOT, tree)

    # the reference runs are the long ones, so they start first
    jobs = {(bench, corner, label): (root, os.path.join(out, label, f"{bench}_{corner}"))
            for label, root in (("reference", tree), ("chosen", ROOT))
            for bench in args.benches for corner in corners}
    done, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = {pool.submit(simulate, root, key[0], key[1], folder): key for key, (root, folder) in jobs.items()}
        for future in concurrent.futures.as_completed(futures):
            key = futures[future]
            try:
                done[key] = future.result()
            except CheckError as error:
                failures.append(str(error))
            print(f"step check: {' '.join(key)} finished", flush=True)

    results, bad = {}, 0
    for bench in args.benches:
        for corner in corners:
            chosen, reference = done.get((bench, corner, "chosen")), done.get((bench, corner, "reference"))
            if not chosen or not reference:
                continue
            rows, problems = compare(reference[0], chosen[0])
            results[bench, corner] = {"rows": rows, "problems": problems, "seconds": (chosen[1], reference[1])}
            for run, name, fine, coarse, allowed, within in rows:
                if not within:
                    bad += 1
                    print(f"step check: {bench} {run} {name}: {coarse:.7g} against {fine:.7g} "
                          f"at the reference step, allowed {allowed:.3g}")
            for problem in problems:
                failures.append(f"{bench} at {corner}: {problem}")
            print(f"step check: {bench} at {corner}: {len(rows)} figures, "
                  f"{chosen[1]:.1f} s against {reference[1]:.1f} s at the reference step")

    for failure in failures:
        print(f"step check: {failure}")
    total = sum(len(result["rows"]) for result in results.values())
    if failures or bad:
        verdict = f"FAIL: {bad} of {total} figures outside their tolerance, {len(failures)} runs or figures unchecked."
    else:
        verdict = f"All {total} figures lie within their tolerance."
    print(f"step check: {verdict}")
    if args.record and len(results) == len(args.benches) * len(corners):
        # described before the file is opened, which would show as a change of the tree
        text = record(ROOT, args.benches, corners, steps, results, verdict)
        with open(os.path.join(ROOT, args.record), "w") as handle:
            handle.write(text)
    return 1 if failures or bad else 0


if __name__ == "__main__":
    sys.exit(main())
