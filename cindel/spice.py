"""ngspice runs"""

import contextvars
import os
import re
import resource
import subprocess
import sys
import threading

FAILURE = re.compile(
    r"^\s*(error\b|error:)|doAnalyses|Timestep too small|simulation\(s\) aborted|"
    r"could not find a valid modelname|Unable to find definition",
    re.IGNORECASE | re.MULTILINE,
)


def signoff_env():
    """Corner settings that signoff gives a command bench."""
    names = {
        "corner": "SIGNOFF_CORNER",
        "vdd": "SIGNOFF_VDD",
        "temp": "SIGNOFF_TEMP",
        "header": "SIGNOFF_HEADER",
        "netlist": "SIGNOFF_NETLIST",
        "dir": "SIGNOFF_DIR",
    }
    missing = [variable for variable in names.values() if not os.environ.get(variable)]
    if missing:
        raise RuntimeError(f"not run by signoff: {' '.join(missing)} unset")
    settings = {key: os.environ[variable] for key, variable in names.items()}
    settings["vdd"] = float(settings["vdd"])
    settings["temp"] = float(settings["temp"])
    settings["process"] = os.environ.get("SIGNOFF_PROCESS", settings["corner"])
    return settings


def children_cpu():
    """CPU seconds that the finished simulations of this process took, user and system.

    This counts every finished child, so it cannot tell apart parts that run side by side.
    Use a CpuMeter there.
    """
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# CPU meters open in this context, each summing the CPU of the simulations run under it
METERS = contextvars.ContextVar("cindel_cpu_meters", default=())


class CpuMeter:
    """CPU seconds of the simulations run inside it, each taken from its own child's rusage.

    A pool part (cindel.pool) carries the meters open where it was started, so a meter also
    counts the runs of the parts started inside it, even where they end after it closes.
    """

    def __init__(self):
        self.seconds = 0.0
        self.runs = 0
        self._lock = threading.Lock()

    def add(self, seconds):
        with self._lock:
            self.seconds += seconds
            self.runs += 1

    def __enter__(self):
        self._token = METERS.set(METERS.get() + (self,))
        return self

    def __exit__(self, *exception):
        METERS.reset(self._token)
        return False


def run_child(command, log, cwd=None):
    """Run one command with its output to the open file log; return its exit code and CPU seconds.

    The CPU is the child's own user and system time from os.wait4, which holds only that
    process and the children it waited for, so parts run side by side do not mix. Every open
    meter takes it, also where the command failed.
    """
    process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, cwd=cwd)
    try:
        _, status, usage = os.wait4(process.pid, 0)
    except BaseException:
        process.kill()
        process.wait()
        raise
    process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    for meter in METERS.get():
        meter.add(seconds)
    return process.returncode, seconds


def transient_control(probes, step_s, stop_s, table, options="", runs=None):
    """Trap integration, one thread, and a transient whose probes go to a wrdata table.

    runs, where given, are the caller's own control lines in place of the one transient and its table.
    """
    if runs is None:
        runs = [f"tran {step_s:g} {stop_s:g} 0 {step_s:g}", f"wrdata {table} {probes}"]
    return [
        ".option method=trap" + options,
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"save {probes}",
        *runs,
        ".endc",
        ".end",
    ]


# Note that ngspice prints where a stop command pauses a transient
# A pause is sometimes reported as a step that failed to converge, though the transient
# resumes from it (clock gate bench at ss, whose ring edges matched those of the unpaused
# deck within 0.2 ps, and the power probe at tt). Both count only right after the stop's line.
PAUSE = re.compile(
    r"condition met: stop [^\n]*\n\s*doAnalyses: (pause requested|Too many iterations without convergence)[ \t]*$",
    re.MULTILINE,
)


def check_log(text, log_path="ngspice log", pauses=0):
    """Raise on any failure that ngspice reports in its output.

    pauses is the number of planned stops of a transient, whose notes must appear exactly that often.
    """
    found = len(PAUSE.findall(text))
    if found != pauses:
        raise RuntimeError(f"ngspice paused {found} times, not {pauses} ({log_path})")
    text = PAUSE.sub("", text)
    match = FAILURE.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
        raise RuntimeError(f"ngspice failed ({log_path}): {line.strip()}")


def run(deck_path, log_path=None, pauses=0):
    """Run one deck in batch mode and check its log, with pauses planned stops of its transients."""
    log_path = log_path or os.path.splitext(deck_path)[0] + ".log"
    print(f"running {os.path.basename(deck_path)}", file=sys.stderr, flush=True)
    # Flush ngspice's output by lines, so that a note on stderr cannot split a printed number
    with open(log_path, "w") as log:
        code, _ = run_child(["stdbuf", "-oL", "ngspice", "-b", deck_path], log,
                            cwd=os.path.dirname(os.path.abspath(deck_path)))
    with open(log_path) as log:
        text = log.read()
    if code != 0:
        raise RuntimeError(f"ngspice exited {code} ({log_path})")
    check_log(text, log_path, pauses)
    return text


def measured(text, name):
    """Value of a .meas or print line 'name = number' in a log; raise if it did not run."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", re.MULTILINE)
    values = pattern.findall(text)
    if not values:
        raise RuntimeError(f"measure {name} did not run")
    return float(values[-1])
