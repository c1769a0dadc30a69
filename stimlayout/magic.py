# ----------------------------------------------------------------------------
# magic.py    run the Tcl generators in batch Magic
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess

TCL = pathlib.Path(__file__).parent / "tcl"
# Magic reports a failed Tcl script on stdout and still exits 0.
FAILURE = re.compile(r"(?m)^(Error|.*error while executing|.*invalid command name|Tcl error|STIMLAYOUT-ERROR)")
DONE = "STIMLAYOUT-DONE"


class MagicError(RuntimeError):
    pass


def rcfile():
    root = os.environ.get("PDK_ROOT")
    pdk = os.environ.get("PDK", "sky130A")
    if not root:
        raise MagicError("PDK_ROOT is not set")
    path = pathlib.Path(root) / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc"
    if not path.is_file():
        raise MagicError(f"no Magic start-up file at {path}")
    return path


def tcl_dict(parameters):
    return " ".join(f"{key} {{{value}}}" for key, value in parameters.items())


def run(script, folder, log_name="magic.log"):
    """Run a Tcl script in batch Magic in folder. Raises MagicError on any failure.

    Nothing bounds the run in time. The script is straight-line, quit follows
    it whatever it does, and stdin is empty, so a script that stops early ends
    Magic at the end of its input instead of leaving it waiting there. A log
    without the closing line means that the script did not reach its end.
    """
    if not shutil.which("magic"):
        raise MagicError("magic is not on PATH")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    script_path = folder / f"{pathlib.Path(log_name).stem}.tcl"
    wrapped = (f"if {{[catch {{\n{script}\n}} message]}} {{\n"
               f"    puts stdout \"STIMLAYOUT-ERROR: $message\"\n"
               f"    puts stdout $::errorInfo\n"
               f"}}\nputs stdout {{{DONE}}}\nquit -noprompt\n")
    script_path.write_text(wrapped)
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()), str(script_path)],
                          cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    text = done.stdout + done.stderr
    (folder / log_name).write_text(text)
    if done.returncode != 0 or FAILURE.search(text):
        lines = [line for line in text.splitlines() if FAILURE.match(line)] or text.splitlines()[-5:]
        raise MagicError(f"magic failed in {folder / log_name}: " + " | ".join(lines[:3]))
    if DONE not in text.splitlines():
        raise MagicError(f"magic stopped before the end of {script_path}, see {folder / log_name}")
    return text
