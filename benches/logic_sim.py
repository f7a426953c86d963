import ast
import json
import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rtl_loop  # noqa: E402

MODULE = "logic_cases"


def case_names():
    """Every cocotb test in the module, read from its source so none can go missing quietly."""
    tree = ast.parse((rtl_loop.BENCH / f"{MODULE}.py").read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                if "cocotb.test" in ast.unparse(decorator):
                    names.append(node.name)
    return names


def main():
    names = case_names()
    if not names:
        print("no cases found in the bench", file=sys.stderr)
        return 1
    workdir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_sim_"))
    workdir = workdir / "logic_sim"
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / "cases.jsonl"
    if report.exists():
        report.unlink()

    outcome = rtl_loop.simulate(workdir, MODULE, env={"ENKLO_REPORT": str(report)})

    figures = {}
    if report.exists():
        for line in report.read_text().splitlines():
            row = json.loads(line)
            figures[row.pop("case")] = row
    failures = 0
    for name in names:
        passed = outcome.get(name)
        state = "pass" if passed else "FAIL" if passed is False else "FAIL (did not run)"
        failures += not passed
        shown = ", ".join(f"{key} {value}" for key, value in figures.get(name, {}).items())
        print(f"# {name:30s} {state:20s} {shown}")
    unknown = sorted(set(outcome) - set(names))
    if unknown:
        print(f"unexpected cases in the results: {', '.join(unknown)}", file=sys.stderr)
        failures += len(unknown)
    print(f"failures = {failures}")
    print(f"cases = {len(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
