import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from areastrobe import logic  # noqa: E402


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or logic.ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        unknown = logic.reset_test(folder / "reset")
        cases = logic.bench(folder / "bench")
        misses = logic.known_misses()
    except logic.LogicError as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        sys.exit(1)

    for name, entry in cases.items():
        state = "PASS" if entry["passed"] else "KNOWN MISS" if name in misses else "FAIL"
        print(f"{state} {name}" + (f": {entry['reason']}" if entry["reason"] else ""))
    failures, known = logic.tally(cases, misses)
    lock = [value for entry in cases.values() for key, value in entry["figures"].items()
            if key in ("lock_cycles_1.2", "lock_cycles_1.6", "lock_cycles_2")]
    print(f"failures = {failures}")
    print(f"known_misses = {known}")
    print(f"unknown_outputs = {unknown}")
    print(f"cases = {len(cases)}")
    if lock:
        print(f"lock_cycles_worst = {max(lock)}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    main()
