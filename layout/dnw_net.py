"""Deep n-well net check."""
import os
import pathlib
import re
import subprocess
import sys
import tempfile

TOP = "rectifier"
WANTED = "VRECT"


class CheckError(Exception):
    pass


def fail(message):
    print(f"FAIL dnw_net: {message}")
    sys.exit(1)


def dnwell_class(text):
    """Index of the deep n-well's resistance class in the tech file's first extract style."""
    try:
        section = text[text.index("\nextract"):]
        section = section[:section.index("\nend")]
        classes = re.findall(r"^\s*resist\s+(\S+)", section.split("\n style", 2)[1], re.M)
    except (ValueError, IndexError):
        raise CheckError("no extract section in the tech file")
    for i, types in enumerate(classes):
        if "dnwell" in types:
            return i
    raise CheckError("no deep n-well resistance class in the tech file")


def dnwell_nets(ext_text, cls):
    """Nets of an .ext file that hold area in resistance class cls."""
    nets = set()
    for line in ext_text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("node", "substrate"):
            continue
        # node NAME R C x y type, then area and perimeter per class
        try:
            area = float(fields[7 + 2 * cls])
        except (IndexError, ValueError):
            raise CheckError(f"unreadable node line: {line[:80]}")
        if area > 0:
            nets.add(fields[1].strip('"'))
    return nets


def verdict(nets, wanted=WANTED):
    """None when every deep n-well is on wanted, else the failure's text."""
    if not nets:
        return "no deep n-well found in the extraction"
    if nets != {wanted}:
        return f"the deep n-well's net is {', '.join(sorted(nets))}, not {wanted}"
    return None


def main():
    gds = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/rectifier.gds").resolve()
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    magic_dir = pathlib.Path(pdk) / "sky130A/libs.tech/magic"
    if not gds.is_file():
        fail(f"no layout at {gds}")

    with tempfile.TemporaryDirectory() as tmp:
        script = pathlib.Path(tmp) / "extract.tcl"
        script.write_text(f"""crashbackups stop
drc off
gds read {gds}
load {TOP}
select top cell
flatten dnw_flat
load dnw_flat
extract no resistance
extract all
quit -noprompt
""")
        run = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(magic_dir / "sky130A.magicrc"), str(script)],
            cwd=tmp, capture_output=True, text=True, timeout=300)
        ext = pathlib.Path(tmp) / "dnw_flat.ext"
        if run.returncode != 0 or not ext.is_file():
            print(run.stdout[-2000:], run.stderr[-2000:])
            fail("Magic wrote no extraction")
        try:
            cls = dnwell_class((magic_dir / "sky130A.tech").read_text())
            nets = dnwell_nets(ext.read_text(), cls)
        except CheckError as error:
            fail(str(error))

    problem = verdict(nets)
    if problem:
        fail(problem)
    print(f"PASS dnw_net: every deep n-well is on {WANTED}")


if __name__ == "__main__":
    main()
