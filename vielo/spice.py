"""Deck writing and ngspice runs"""

import contextlib
import fcntl
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from vielo import measure

ROOT = Path(__file__).resolve().parents[1]
F_REF_HZ = 50e6
T_REF_S = 1.0 / F_REF_HZ
BLOCKS = ["pfd", "cp_int", "cp_prop", "ring", "bias", "divider", "duty_det", "outbuf"]
VINT_LO_V = 0.40
VINT_HI_V = 1.30
LOAD_F = "0.5p"


class BenchError(RuntimeError):
    """A simulation failed or a figure could not be measured."""


def log(msg):
    print(f"# {msg}", file=sys.stderr, flush=True)


# Every bench runs under signoff, which sets SIGNOFF_HEADER (models, temperature, supply),
# SIGNOFF_NETLIST (the blocks), SIGNOFF_DIR (the run folder), SIGNOFF_CORNER, SIGNOFF_TEMP and
# SIGNOFF_VDD. Decks are written to and run in SIGNOFF_DIR, nothing is shared between benches,
# and nothing is cached.
def vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as exc:
        raise BenchError("SIGNOFF_VDD is not set: run through signoff") from exc


def point_name():
    """The point that signoff runs, as the start-up case file keys it: "ss -40 C 1.71 V"."""
    try:
        return (f"{os.environ['SIGNOFF_CORNER']} {float(os.environ['SIGNOFF_TEMP']):g} C "
                f"{float(os.environ['SIGNOFF_VDD']):g} V")
    except (KeyError, ValueError) as exc:
        raise BenchError(f"the point is not set ({exc}): run through signoff") from exc


def workdir():
    path = os.environ.get("SIGNOFF_DIR")
    if not path or not Path(path).is_dir():
        raise BenchError("SIGNOFF_DIR is not set: run through signoff")
    return path


# ---------------------------------------------------------------- netlists

def block_netlist(folder, behavioural, name="blocks.sp"):
    """Write the signoff netlist with the named blocks replaced by circuits/behavioural/ ones."""
    src = os.environ.get("SIGNOFF_NETLIST")
    if not src or not Path(src).is_file():
        raise BenchError("SIGNOFF_NETLIST is not set or missing: run through signoff")
    text = Path(src).read_text()
    for block in behavioural:
        pat = re.compile(rf"^\.subckt\s+{block}\s.*?^\.ends\b[^\n]*\n", re.S | re.M | re.I)
        text, count = pat.subn("", text)
        if count != 1:
            raise BenchError(f"block {block} not found once in the netlist ({count})")
        text += f".include {ROOT}/circuits/behavioural/{block}.sp\n"
    # written whole and then renamed: runs started side by side rewrite the same file, and a
    # run must never read it half written
    path = Path(folder) / name
    part = path.with_name(f"{name}.{os.getpid()}.{threading.get_ident()}")
    part.write_text(text)
    os.replace(part, path)
    return path


def header_lines(folder, behavioural=(), core=True):
    """Models, the blocks and (with core) circuits/vielo_core.sp, as .include lines."""
    header = os.environ.get("SIGNOFF_HEADER")
    if not header or not Path(header).is_file():
        raise BenchError("SIGNOFF_HEADER is not set or missing: run through signoff")
    name = "blocks.sp" if not behavioural else "blocks_" + "_".join(sorted(behavioural)) + ".sp"
    lines = f".include {header}\n.include {block_netlist(folder, behavioural, name)}\n"
    if core:
        lines += f".include {ROOT}/circuits/vielo_core.sp\n"
    return lines


def junctions(w_um):
    """ad as pd ps of a transistor of width w_um with one end diffusion each side."""
    area = w_um * 0.29
    perimeter = 2 * (w_um + 0.29)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


ELEMENT_NODES = {"m": 4, "r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "e": 4, "g": 4}
GLOBAL_NODES = {"0", "gnd"}


def subckts(text):
    """{name: (ports, element lines)} of every .subckt in a netlist, names lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            current = found.setdefault(words[1], (ports, []))
        elif words[0] == ".ends":
            current = None
        elif current is not None and not words[0].startswith("."):
            current[1].append(words)
    return found


def instance_nodes(text, subckt, instance):
    """Internal nodes of one instance of subckt as ngspice names them (instance.node, and
    instance.xsub.node inside a nested subckt that the same netlist defines); ports and
    ground are left out. An element that the parser does not know raises."""
    table = subckts(text)
    if subckt not in table:
        raise BenchError(f"subckt {subckt} not in the netlist")

    def walk(name, prefix, seen):
        ports, elements = table[name]
        nodes = []
        for words in elements:
            kind = words[0][0]
            if kind == "x":
                plain = [w for w in words if "=" not in w]
                child, connected = plain[-1], plain[1:-1]
                if child in table:
                    nodes += walk(child, f"{prefix}.{words[0]}", seen)
            elif kind in ELEMENT_NODES:
                connected = words[1:1 + ELEMENT_NODES[kind]]
            else:
                raise BenchError(f"subckt {name}: element {words[0]} not understood")
            for node in connected:
                full = f"{prefix}.{node}"
                if node not in ports and node not in GLOBAL_NODES and full not in seen:
                    seen.add(full)
                    nodes.append(full)
        return nodes

    return walk(subckt, instance.lower(), set())


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def code_sources(prefix, value, width):
    """One DC source a bit, named V<prefix><k>, driving net <prefix><k> to 0 or vdd."""
    return "".join(f"V{prefix}{k} {prefix}{k} 0 {{{b}*vdd}}\n"
                   for k, b in enumerate(bits(value, width)))


# ---------------------------------------------------------------- options and runs

# Fast runs (ring frequency, duty, power): trap, KLU (halves a ring run; never for .noise),
# vntol = 10 uV. No device bypass: with it every deck that holds the bias started from a false
# operating point (at ff ib_ring 0.99 V against 0.79 V, vmid 1.11 V), and the ring crept for
# hundreds of ns behind its filtered bias, by 35% at ff.
OPTIONS_FAST = ".options method=trap klu vntol=1e-5"

# Default tolerances without bypass: bypass let the bias and the duty detector converge to a
# false operating point at ff (vmid 1.11 V, comparator dead).
OPTIONS_PLAIN = ".options method=trap klu"

# Charge-accurate runs, wherever lock or charge a cycle is judged: the default tolerances and
# bypass get the charge into vint wrong by up to 1 fC a cycle, with a sign that changes from
# cycle to cycle.
OPTIONS_CHARGE = ".options method=trap klu bypass=0 chgtol=1e-16 reltol=1e-4 trtol=1"

# The same tolerances by Gear integration at ngspice's default truncation-error factor, for the
# long settling runs: 70% of the time points of OPTIONS_CHARGE. Over 20 cycles of the settling
# run at tt its phase errors stayed within 0.04 ps of OPTIONS_CHARGE's and the charge into vint
# within 0.01 fC; trap at the default factor strayed by 9.8 ps, and Gear at a factor of 20
# (half the points) by 0.42 ps, with a floor of 6.3 ps at ff.
OPTIONS_SETTLE = ".options method=gear klu bypass=0 chgtol=1e-16 reltol=1e-4"

CONTROL = """{options}
.control
set num_threads=1
set filetype=binary
run
write {raw} {vectors}
.endc
.end
"""


def control(raw, vectors, options=OPTIONS_FAST):
    return CONTROL.format(options=options, raw=raw, vectors=vectors)


_ERROR_LINE = re.compile(r"\b(error|singular|timestep too small|aborted)\b", re.I)


# CI runs more bench commands side by side than it has cores, and some benches run two decks at
# once. With VIELO_NGSPICE_SLOTS=DIR:COUNT every ngspice run holds a lock on one of COUNT files in
# DIR while it runs, so that all benches together never run more than COUNT at a time. Waiting
# runs are served first come, first served (a ticket queue in DIR), so that no bench's wait
# grows without bound; a long run (the loop's settling run, about 25 minutes) also holds one of
# 5/8 of COUNT long-run slots: on 8 cores the five corners' settling runs run at once and three
# cores stay with the short runs.
# A bench whose rows signoff starts last (power, after the duty row's 200 runs) has a chain of
# runs, each waiting behind the queue; with ahead set, its tickets go before every ordinary one,
# so the chain no longer ends CI's spec check on its own.
SLOTS_ENV = "VIELO_NGSPICE_SLOTS"
SLOT_POLL_S = 0.2
LONG_SHARE = 5 / 8
AHEAD = 1 << 40
ahead = False


def _slot_spec():
    spec = os.environ.get(SLOTS_ENV)
    if not spec:
        return None, 0
    folder, _, count = spec.rpartition(":")
    try:
        count = int(count)
    except ValueError:
        count = 0
    if not folder or count < 1:
        raise BenchError(f"{SLOTS_ENV}={spec!r}: want DIR:COUNT")
    Path(folder).mkdir(parents=True, exist_ok=True)
    return Path(folder), count


def _try_lock(path):
    handle = open(path, "a")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.close()
        return None
    return handle


def _any_free(folder, stem, count):
    for k in range(count):
        handle = _try_lock(folder / f"{stem}{k}")
        if handle is not None:
            return handle
    return None


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


@contextlib.contextmanager
def _queue_lock(folder):
    with open(folder / "queue.lock", "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def _queue_read(folder):
    path = folder / "queue"
    if not path.exists():
        return []
    return [tuple(int(x) for x in ln.split()) for ln in path.read_text().split("\n") if ln.strip()]


def _queue_write(folder, entries):
    (folder / "queue").write_text("".join(f"{t} {pid}\n" for t, pid in entries))


def _take_slot(folder, count):
    """Wait in the ticket queue; the lowest living ticket takes the next free slot (a bench
    that runs ahead draws its tickets below every ordinary one)."""
    with _queue_lock(folder):
        counter = folder / "ticket"
        ticket = int(counter.read_text()) if counter.exists() else 0
        counter.write_text(str(ticket + 1))
        if ahead:
            ticket -= AHEAD
        _queue_write(folder, _queue_read(folder) + [(ticket, os.getpid())])
    try:
        while True:
            with _queue_lock(folder):
                entries = [e for e in _queue_read(folder) if _alive(e[1])]
                if entries and min(e[0] for e in entries) == ticket:
                    held = _any_free(folder, "slot", count)
                    if held is not None:
                        _queue_write(folder, [e for e in entries if e[0] != ticket])
                        return held
                _queue_write(folder, entries)
            time.sleep(SLOT_POLL_S)
    except BaseException:
        # a wait that ends in an error leaves the queue, or its live pid would hold every
        # ticket behind it
        with _queue_lock(folder):
            _queue_write(folder, [e for e in _queue_read(folder) if e[0] != ticket])
        raise


@contextlib.contextmanager
def ngspice_slot(long_run=False):
    """Hold one of the slots that VIELO_NGSPICE_SLOTS names, if it names any; a long run holds
    one of the long-run slots first."""
    folder, count = _slot_spec()
    if folder is None:
        yield
        return
    handles = []
    try:
        if long_run:
            held = None
            while held is None:
                held = _any_free(folder, "long", max(1, int(count * LONG_SHARE)))
                if held is None:
                    time.sleep(SLOT_POLL_S)
            handles.append(held)
        handles.append(_take_slot(folder, count))
        yield
    finally:
        for handle in reversed(handles):
            fcntl.flock(handle, fcntl.LOCK_UN)
            handle.close()


def run_ngspice(folder, name, text, long_run=False):
    """Write and run one deck in batch mode; return (stdout+stderr, seconds). Any failure raises.

    No time-out here: a run's length is set by its simulated time, and signoff's `minutes`
    bounds the bench. The seconds count from the run's start, not from a wait for a slot."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    with ngspice_slot(long_run):
        start = time.time()
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True)
        elapsed = time.time() - start
    out = proc.stdout + proc.stderr
    (Path(folder) / f"{name}.log").write_text(out)
    log(f"{name}: ngspice {elapsed:.1f} s, exit {proc.returncode}")
    bad = [ln for ln in out.splitlines() if _ERROR_LINE.search(ln) and "warning" not in ln.lower()]
    if proc.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed (exit {proc.returncode}): {bad[:3]}")
    return out, elapsed


def run_deck(folder, name, text, t_stop):
    """Run a transient deck that writes {name}.raw; return (waveforms, seconds)."""
    raw = Path(folder) / f"{name}.raw"
    if raw.exists():
        raw.unlink()
    _, elapsed = run_ngspice(folder, name, text)
    return measure.read_raw(raw, t_stop=t_stop), elapsed


def run_parallel(jobs, workers=2):
    """Run callables side by side (each starts one single-threaded ngspice); results in order.

    The first failure raises after every job has ended."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [f.result() for f in futures]


def cpu_seconds():
    """CPU seconds of every child process (ngspice runs) and of this process so far."""
    me = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return me.ru_utime + me.ru_stime + kids.ru_utime + kids.ru_stime


def print_cpu():
    """Print the bench's CPU time as a figure (.ci/run sums it by bench)."""
    print(f"cpu_s = {cpu_seconds():.1f}", flush=True)
