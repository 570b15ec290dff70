import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.yield_report import YieldError, parse_figures  # noqa: E402

PROCEDURE = Path(__file__).resolve().parent / "procedure.py"
LINE = re.compile(r"^TARGET_PPM = .*$", re.MULTILINE)
STAMP = "  # written by `make procedure` (model/set_target.py) from the typical model's target_ppm"


def set_target(log_text, procedure_text, where):
    """procedure.py's text with TARGET_PPM set to the target_ppm the model bench printed"""
    figures = parse_figures(log_text, where)
    if "target_ppm" not in figures:
        raise YieldError("%s: no target_ppm" % where)
    if len(LINE.findall(procedure_text)) != 1:
        raise YieldError("procedure.py: expected one TARGET_PPM line")
    return LINE.sub("TARGET_PPM = %.2f%s" % (figures["target_ppm"], STAMP), procedure_text)


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("log", type=Path, help="command.log of the model bench at tt, nominal")
    ap.add_argument("--procedure", type=Path, default=PROCEDURE)
    args = ap.parse_args(argv)
    try:
        if not args.log.is_file():
            raise YieldError("%s: missing" % args.log)
        text = set_target(args.log.read_text(), args.procedure.read_text(), args.log)
    except YieldError as e:
        sys.stderr.write("set_target: FAILED: %s\n" % e)
        return 1
    args.procedure.write_text(text)
    print(LINE.search(text).group(0))
    return 0


if __name__ == "__main__":
    sys.exit(main())
