import sys
import traceback
from dataclasses import dataclass, field


class CheckError(Exception):
    pass


@dataclass
class Outcome:
    name: str
    lines: list[str] = field(default_factory=list)
    failures: int = 0
    details: dict = field(default_factory=dict)

    def note(self, line: str):
        self.lines.append(line)

    def fail(self, line: str):
        self.lines.append(f"FAIL {line}")
        self.failures += 1

    @property
    def passed(self) -> bool:
        return self.failures == 0

    @property
    def verdict(self) -> str:
        return f"{self.name} {'PASS' if self.passed else 'FAIL'}"


def run(name: str, check, argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(f"usage: python -m precella.checks.{name} GDS DESCRIPTION")
        print(f"{name} FAIL")
        return 2

    # a crash must read as a failure, never as a silent pass
    try:
        outcome = check(*argv)
    except Exception as error:
        outcome = Outcome(name)
        outcome.fail(f"{type(error).__name__}: {error}")
        if not isinstance(error, (CheckError, OSError, ValueError)):
            for line in traceback.format_exc().splitlines():
                outcome.note(line)

    for line in outcome.lines:
        print(line)
    print(outcome.verdict)
    return 0 if outcome.passed else 1
