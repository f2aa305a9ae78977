import argparse
import csv
import math
import queue
import re
import shlex
import shutil
import subprocess
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

from pga.configuration import documents
from pga.revision import RevisionError, revision


class CrossingsError(ValueError):
    pass


ROW_LINE = re.compile(r"^row (\S+), ([^:]+?)(?:: (.*))?$")
RUN_FOLDER = re.compile(r"runs in (\S+)\s*$")
NETLISTS = re.compile(r"^Not a sign-off\. (.+); runs in \S+\s*$")
NEAR = 0.1
MOST_WORKERS = 3


@dataclass
class Row:
    name: str
    bench: str
    minimum: float | None
    maximum: float | None
    unit: str
    stretch: bool

    def limit(self):
        bounds = []
        if self.minimum is not None:
            bounds.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            bounds.append(f"at most {self.maximum:g}")
        return " and ".join(bounds) + (f" {self.unit}" if self.unit else "")

    def near(self, value):
        """True where a figure lies within 10 % of one of its bounds."""
        return any(abs(value - bound) <= NEAR * abs(bound)
                   for bound in (self.minimum, self.maximum) if bound is not None)


@dataclass
class Result:
    crossing: str
    row: Row
    value: float | None
    verdict: str
    netlist: str | None = None
    reason: str = ""

    def text(self):
        if self.value is None:
            return f"no figure: {self.reason}"
        if self.verdict == "met" and self.row.near(self.value):
            return "met, within 10 % of the limit"
        return self.verdict


# configuration

def read_config(path, root):
    """Own corners of the configuration, and the benches and rows of it and of every file that it includes."""
    parts = documents(path, root, CrossingsError)
    crossings = parts[0][1].get("corner", [])
    if not crossings:
        raise CrossingsError(f"{path}: the configuration names no crossing of its own")
    for crossing in crossings:
        if "name" not in crossing or "process" not in crossing:
            raise CrossingsError(f"{path}: a crossing has no name or no process")
    benches, specs, drawn = [], [], set()
    for _, data in parts:
        benches += [bench["name"] for bench in data.get("bench", [])]
        specs += data.get("spec", [])
        library = data.get("library", {})
        if library.get("layout"):
            drawn |= set(library.get("cells", []))
        drawn |= {cell["name"] for cell in data.get("cell", []) if cell.get("layout")}
    rows = []
    for spec in specs:
        # rows stated for named corners only do not bind at a crossing
        if "corners" in spec:
            continue
        bench, _, _ = spec["figure"].partition(".")
        rows.append(Row(spec["name"], bench, spec.get("min"), spec.get("max"), spec.get("unit", ""),
                        bool(spec.get("stretch", False))))
    return crossings, benches, rows, sorted(drawn)


def rows_of(rows, bench):
    found = [row for row in rows if row.bench == bench]
    if not found:
        raise CrossingsError(f"bench {bench} has no row that binds at every corner")
    return found


# one run's results

def read_values(path, crossing):
    values = {}
    if not path.is_file():
        return values
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        missing = {"row", "where", "value", "netlist"} - set(reader.fieldnames or [])
        if missing:
            raise CrossingsError(f"{path}: no column {', '.join(sorted(missing))}")
        for number, entry in enumerate(reader, start=2):
            if entry["where"] != crossing:
                raise CrossingsError(f"{path}:{number}: a value at {entry['where']} in a run at {crossing}")
            if entry["row"] in values:
                raise CrossingsError(f"{path}:{number}: row {entry['row']} appears twice")
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise CrossingsError(f"{path}:{number}: the {entry['row']} value is not a number") from None
            if not math.isfinite(value):
                raise CrossingsError(f"{path}:{number}: the {entry['row']} value is not finite")
            values[entry["row"]] = (value, entry["netlist"])
    return values


def read_run(folder, crossing, rows):
    """Results of one signoff sim run, kept as sim.log, exit_status and values.csv."""
    folder = Path(folder)
    log, status = folder / "sim.log", folder / "exit_status"
    if not log.is_file() or not status.is_file():
        raise CrossingsError(f"{folder}: no sim.log or exit_status, so the run left no record")
    try:
        exit_status = int(status.read_text().strip())
    except ValueError:
        raise CrossingsError(f"{status}: the exit status is not a number") from None
    lines = log.read_text().splitlines()
    printed = {}
    for line in lines:
        match = ROW_LINE.match(line)
        if match:
            printed[match.group(1)] = (match.group(2), match.group(3) or "")
    values = read_values(folder / "values.csv", crossing)
    described = [match.group(1) for match in map(NETLISTS.match, lines) if match]
    netlists = described[-1] if described else None

    results = []
    for row in rows:
        if row.name in printed:
            verdict, detail = printed[row.name]
            if verdict.startswith("not measured"):
                results.append(Result(crossing, row, None, "failed", reason=short(detail)))
                continue
            word = verdict.split()[0]
            if word not in ("met", "missed"):
                raise CrossingsError(f"{log}: row {row.name} has a verdict that is not understood: {verdict}")
            if row.name not in values:
                raise CrossingsError(f"{folder}: row {row.name} is reported {word} but has no value in values.csv")
            if netlists is None:
                raise CrossingsError(f"{log}: the run does not say which netlists it simulated")
            value, _ = values[row.name]
            results.append(Result(crossing, row, value, word, netlists))
        elif exit_status != 0:
            last = next((line for line in reversed(lines) if line.strip()), "no output")
            results.append(Result(crossing, row, None, "failed",
                                  reason=short(f"signoff sim ended with exit status {exit_status} ({last})")))
        else:
            raise CrossingsError(f"{log}: row {row.name} is not reported by a run that ended cleanly")
    return results


def short(text, length=160):
    text = " ".join(text.split())
    return text if len(text) <= length else text[:length - 3] + "..."


# runs

def sources(root):
    listing = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                             cwd=root, capture_output=True, text=True)
    if listing.returncode != 0:
        raise CrossingsError(f"git ls-files failed in {root}: {listing.stderr.strip()}")
    # a tracked file deleted in the tree is left out, as the tree has it
    return [name for name in listing.stdout.split("\0") if name and (root / name).is_file()]


def snapshot(root, folder):
    if folder.exists():
        shutil.rmtree(folder)
    for name in sources(root):
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(root / name, target)


def run_one(signoff, config, worker, crossing, bench, record):
    command = [signoff, "sim", str(config), bench, "--corner", crossing]
    done = subprocess.run(command, cwd=worker, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if record.exists():
        shutil.rmtree(record)
    record.mkdir(parents=True)
    (record / "sim.log").write_text(done.stdout)
    (record / "exit_status").write_text(f"{done.returncode}\n")
    folders = [match.group(1) for match in map(RUN_FOLDER.search, done.stdout.splitlines()) if match]
    if folders:
        # signoff sim empties the folder of a bench, so it is copied out and cleared before that bench runs again
        spec = (worker / folders[-1]).resolve()
        if spec.is_dir() and spec.parent.is_relative_to(worker.resolve() / "build"):
            shutil.copytree(spec, record / "spec")
            if (spec / "values.csv").is_file():
                shutil.copy2(spec / "values.csv", record / "values.csv")
            shutil.rmtree(spec.parent)
    return done.returncode


def run_all(root, config, benches, crossings, workers, signoff, build):
    snapshot(root, build / "source")
    # the drawn core is a build product, so the copy draws it before the workers take their copies
    drawn = subprocess.run(["make", "layout"], cwd=build / "source", capture_output=True, text=True)
    if drawn.returncode != 0:
        raise CrossingsError(f"make layout failed in {build / 'source'}: {short(drawn.stderr or drawn.stdout)}")
    if not (build / "source" / config).is_file():
        raise CrossingsError(f"{config} is not among the project's sources, so the workers would not have it")
    folders = []
    for index in range(workers):
        folder = build / f"worker{index + 1}"
        if folder.exists():
            shutil.rmtree(folder)
        shutil.copytree(build / "source", folder)
        folders.append(folder)

    jobs = queue.Queue()
    for crossing in crossings:
        for bench in benches:
            jobs.put((crossing, bench))
    lock = threading.Lock()

    def work(worker):
        while True:
            try:
                crossing, bench = jobs.get_nowait()
            except queue.Empty:
                return
            status = run_one(signoff, config, worker, crossing, bench, build / "runs" / crossing / bench)
            with lock:
                print(f"crossings: {bench} at {crossing} ended with exit status {status}", flush=True)

    threads = [threading.Thread(target=work, args=(folder,)) for folder in folders]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()


# table

def passives(crossing):
    res, cap = crossing.get("res"), crossing.get("cap")
    if res is None and cap is None:
        return "typical"
    if res == cap:
        return f"{res} res and cap"
    return f"res {res or 'typical'}, cap {cap or 'typical'}"


def render(results, crossings, command, revision, config, drawn):
    netlists = sorted({result.netlist for result in results if result.netlist})
    if netlists:
        core = "The runs that gave a figure describe what they simulated as: " + "; ".join(netlists) + "."
    else:
        core = "No run gave a figure, so what the runs simulated is not known."
    if drawn:
        core += f" The configuration lists {', '.join(drawn)} with a drawn layout, which signoff simulates from its extraction."
    lines = [
        ".. generated by pga/crossings.py, run make crossings to renew it",
        "",
        "Crossings",
        "=========",
        "",
        "Each block's shortest testbench is run once at the crossings of the supply, temperature, process and passive "
        "ranges that the sign-off corners leave out. Every run is one "
        f"``signoff sim {config} BENCH --corner CROSSING`` in a copy of the sources of its own, and each figure is held "
        "to the limit of the row that binds at every corner. A figure within 10 % of its limit is marked, and a run "
        "that gave no figure is listed with the reason that signoff gave.",
        "",
        f"This page is generated by pga/crossings.py (``{command}``) at commit {revision}. {core}",
        "",
        ".. list-table:: Crossings",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Process",
        "     - Supply",
        "     - Temperature",
        "     - Passives",
    ]
    for crossing in crossings:
        lines += [
            f"   * - {crossing['name']}",
            f"     - {crossing['process']}",
            f"     - {crossing['vdd']:g} V",
            f"     - {crossing['temp']:g} C",
            f"     - {passives(crossing)}",
        ]
    lines += [
        "",
        ".. list-table:: Results",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Bench",
        "     - Row",
        "     - Figure",
        "     - Limit",
        "     - Result",
    ]
    for result in results:
        row = result.row
        figure = "none" if result.value is None else f"{result.value:.4g} {row.unit}".strip()
        lines += [
            f"   * - {result.crossing}",
            f"     - {row.bench}",
            f"     - {row.name}" + (" (stretch)" if row.stretch else ""),
            f"     - {figure}",
            f"     - {row.limit()}",
            f"     - {result.text()}",
        ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="each bench once at each crossing of the specification's ranges")
    parser.add_argument("config", help="configuration whose own corners are the crossings, relative to the root")
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--out", required=True, help="the reStructuredText table to write")
    parser.add_argument("--root", default=".")
    parser.add_argument("--build", default="build/crossings")
    parser.add_argument("--workers", type=int, default=MOST_WORKERS)
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args(argv)
    command = shlex.join(["python3", "-m", "pga.crossings"] + (sys.argv[1:] if argv is None else list(argv)))

    root = Path(args.root).resolve()
    build = root / args.build
    try:
        if not 1 <= args.workers <= MOST_WORKERS:
            raise CrossingsError(f"{args.workers} workers asked for, where 1 to {MOST_WORKERS} may run at once")
        crossings, benches, rows, drawn = read_config(args.config, root)
        for bench in args.benches:
            if bench not in benches:
                raise CrossingsError(f"{args.config}: no bench named {bench}")
            rows_of(rows, bench)
        names = [crossing["name"] for crossing in crossings]
        commit = revision(root)
        if shutil.which(args.signoff) is None:
            raise CrossingsError(f"{args.signoff} is not on the path")
        run_all(root, Path(args.config), args.benches, names, args.workers, args.signoff, build)
        results = []
        for name in names:
            for bench in args.benches:
                results += read_run(build / "runs" / name / bench, name, rows_of(rows, bench))
    except (CrossingsError, RevisionError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    out = root / args.out
    out.write_text(render(results, crossings, command, commit, args.config, drawn))
    for result in results:
        if result.text() != "met":
            figure = "" if result.value is None else f" {result.value:.4g} {result.row.unit}"
            print(f"crossings: {result.crossing} {result.row.name}{figure}: {result.text()}")
    print(f"crossings: {len(results)} figures written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
