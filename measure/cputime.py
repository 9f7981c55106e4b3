"""Prints the CPU time of the ngspice process that runs this script from its shell command."""
import os
import sys

TICKS = os.sysconf("SC_CLK_TCK")


def stat_fields(pid, proc="/proc"):
    """Command name and the fields after it, from /proc/PID/stat (the name may hold spaces and brackets)."""
    path = os.path.join(proc, str(pid), "stat")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RuntimeError(f"cannot read {path}: {error}") from None
    start, end = text.find("("), text.rfind(")")
    rest = text[end + 1:].split()
    if start < 0 or end < start or len(rest) < 13:
        raise RuntimeError(f"{path} is not a process status line: {text[:80]!r}")
    return text[start + 1:end], rest


def cpu_seconds(pid, proc="/proc"):
    _, rest = stat_fields(pid, proc)
    try:
        return (int(rest[11]) + int(rest[12])) / TICKS  # utime and stime
    except ValueError:
        raise RuntimeError(f"process {pid} has no CPU times in its status line") from None


def ancestor(name, pid, proc="/proc"):
    """The nearest process above pid whose command name starts with name."""
    while pid > 1:
        command, rest = stat_fields(pid, proc)
        if command.startswith(name):
            return pid
        pid = int(rest[1])
    raise RuntimeError(f"no {name} process above this one")


def main():
    try:
        seconds = cpu_seconds(ancestor("ngspice", os.getppid()))
    except RuntimeError as error:
        print(f"Error: {error}")
        return 1
    print(f"\ncpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
