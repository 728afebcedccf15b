# Staged outputs and orderly stops

import contextlib
import os
import shutil
import signal
from pathlib import Path

from .errors import UgrafitError

STAGING = "staging"
SIGNALS = (signal.SIGINT, signal.SIGTERM)


class StagingError(UgrafitError):
    pass


class Stopped(BaseException):
    """A stop asked for by SIGINT or SIGTERM; a BaseException, so that no handler of run errors takes it."""

    def __init__(self, number):
        super().__init__(signal.Signals(number).name)
        self.number = number

    @property
    def status(self):
        return 128 + self.number


# Signals

class Guard:
    """Turns SIGINT and SIGTERM into Stopped in the main process, or holds them while files are being replaced."""

    def __init__(self):
        self.holding = False
        self.held = None

    def __call__(self, number, frame):
        if self.holding:
            self.held = self.held or number
            return
        raise Stopped(number)

    def install(self):
        for number in SIGNALS:
            signal.signal(number, self)

    @contextlib.contextmanager
    def hold(self):
        """Let a block finish before a stop asked for during it takes effect."""
        self.holding = True
        try:
            yield
        finally:
            self.holding = False
        if self.held is not None:
            number, self.held = self.held, None
            raise Stopped(number)


GUARD = Guard()


def worker_signals():
    """In a pool worker: end at once on SIGTERM, which the pool's terminate sends, and leave SIGINT to the parent."""
    signal.signal(signal.SIGTERM, signal.SIG_DFL)
    signal.signal(signal.SIGINT, signal.SIG_IGN)


# Characterisation staging

def fresh(out, name="characterize"):
    """An empty staging folder for one run, under OUT/staging."""
    folder = Path(out) / STAGING / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def scratch(out):
    """The emptied run folders of the workers, OUT/work, which hold no output of a run and are kept for its logs."""
    folder = Path(out) / "work"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def _drop(folder):
    """Remove a staging folder, and the staging root once it is empty."""
    shutil.rmtree(folder)
    with contextlib.suppress(OSError):
        folder.parent.rmdir()


def _move(source, target):
    target.parent.mkdir(parents=True, exist_ok=True)
    os.replace(source, target)


def publish(stage, out, asked, log=print):
    """Put the staged files of the asked (cell, corner) pairs in place of the earlier ones.

    A pair with no staged Liberty file was left out by this run, so its earlier Liberty, model and (direct mode) run files
    are removed,
    and a cell's Verilog model goes once no corner of the cell has a Liberty file. The reports of the run replace
    the reports folder. Returns (replaced, removed) as lists of paths.
    """
    stage, out = Path(stage), Path(out)
    if not (stage / "reports").is_dir():
        raise StagingError(f"{stage} holds no reports of a finished run, so nothing is put in place")
    replaced, removed = [], []
    cells = list(dict.fromkeys(cell for cell, _ in asked))
    with GUARD.hold():
        for cell, corner in asked:
            for folder, suffix in (("lib", ".lib"), ("models", ".json"), ("runs", ".json")):
                source = stage / folder / corner / f"{cell}{suffix}"
                target = out / folder / corner / f"{cell}{suffix}"
                if source.exists():
                    _move(source, target)
                    replaced.append(target)
                elif target.exists():
                    target.unlink()
                    removed.append(target)
        for cell in cells:
            source = stage / "verilog" / f"{cell}.v"
            target = out / "verilog" / f"{cell}.v"
            if source.exists():
                _move(source, target)
                replaced.append(target)
            elif target.exists() and not list((out / "lib").glob(f"*/{cell}.lib")):
                target.unlink()
                removed.append(target)
        if (out / "reports").exists():
            shutil.rmtree(out / "reports")
        _move(stage / "reports", out / "reports")
        _drop(stage)
    log(f"put {len(replaced)} files in place and removed {len(removed)}, for the {len(asked)} cells and corners asked for")
    return replaced, removed


# Outputs written in place

@contextlib.contextmanager
def kept(out, names, log=print):
    """Move the earlier outputs named aside for a run that writes in place, and put them back unless it ends normally.

    A run that fails or is stopped leaves its own partial outputs under OUT/staging/failed for a look.
    """
    out = Path(out)
    aside = fresh(out, "earlier")
    try:
        # Set aside inside the try, so that a stop while moving still brings back what was moved
        with GUARD.hold():
            for name in names:
                if (out / name).exists():
                    _move(out / name, aside / name)
        yield
    except BaseException:
        with GUARD.hold():
            failed = fresh(out, "failed")
            for name in names:
                if (out / name).exists():
                    _move(out / name, failed / name)
                if (aside / name).exists():
                    _move(aside / name, out / name)
            _drop(aside)
        log(f"the earlier {', '.join(names)} in {out} are back as they were; this run's partial outputs are in {failed}")
        raise
    _drop(aside)
