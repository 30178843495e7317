"""Block runs shared by the blocks and lane benches."""

import fcntl
import hashlib
import json
import os
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# Bench whose run folder holds the shared runs
HOLDER = "blocks"


def log(message):
    print(f"[{time.strftime('%H:%M:%S')}] [shared] {message}", file=sys.stderr, flush=True)


def shared_root():
    """Folder of the shared runs at this corner, or None outside signoff."""
    folder = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not folder or not corner:
        return None
    folder = Path(folder)
    # signoff's layout is .../spec/BENCH/CORNER
    if folder.name != corner:
        return None
    return folder.parent.parent / HOLDER / corner / "shared"


def sources_key():
    """Digest of what a shared run's figures depend on: netlist, header and the sources."""
    digest = hashlib.sha256()
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        path = os.environ.get(name)
        text = Path(path).read_text() if path and Path(path).is_file() else "-"
        # Comment lines, such as the bench's name at the top, do not change a simulation
        digest.update("\n".join(line for line in text.splitlines()
                                 if not line.lstrip().startswith("*")).encode())
    for folder in ("bench", "dolmen", "channel", "model", "lane"):
        for path in sorted((ROOT / folder).glob("*")):
            if path.is_file() and path.suffix in (".py", ".sp", ".sv", ".svh"):
                digest.update(path.name.encode())
                digest.update(path.read_bytes())
    return digest.hexdigest()


class Runs:
    """Block runs, each simulated once by whichever bench takes it first.

    Under signoff both benches run at once at every corner, and the lane bench needs every
    block figure and run folder that the blocks bench makes, for the model's fit. The runs are
    kept in the blocks bench's own run folder, which signoff empties at the start of each run,
    so nothing is carried from one sign-off run to the next. A bench that sees another netlist,
    corner header or bench source than the first keeps to its own runs, and outside signoff
    every run is the bench's own.

    A unit is a name, a folder name and a function that simulates into a folder and returns
    figures, and may add False where the run is this bench's alone. run_all() takes the units in order on a few threads; a unit that the other bench
    holds is put back and taken up again later, so no thread idles while work is left.
    """

    def __init__(self, own_root, workers):
        self.own_root = Path(own_root)
        self.workers = workers
        self.root = shared_root()
        self.key = sources_key() if self.root else None
        if self.root:
            self.root.mkdir(parents=True, exist_ok=True)
            # The first bench writes the key; a bench with another key keeps to its own runs
            with open(self.root / "key.lock", "a") as handle:
                fcntl.flock(handle, fcntl.LOCK_EX)
                key_file = self.root / "key"
                if not key_file.is_file():
                    key_file.write_text(self.key)
                elif key_file.read_text() != self.key:
                    log(f"the other bench saw another netlist, header or sources, so this one "
                        f"simulates its own runs")
                    self.root = None

    def _result_path(self, folder):
        return self.root / f"{folder}.json"

    def _read(self, folder):
        path = self._result_path(folder)
        if not path.is_file():
            return None
        record = json.loads(path.read_text())
        if record.get("key") != self.key:
            return None
        return record["figures"]

    def _link(self, folder):
        """Link the shared run folder into this bench's own run folder."""
        own = self.own_root / folder
        if own.is_symlink() or own.exists():
            return
        own.parent.mkdir(parents=True, exist_ok=True)
        own.symlink_to(self.root / folder, target_is_directory=True)

    def _try(self, name, folder, compute, wait, shared=True):
        """Figures of one unit, or None where the other bench holds it and wait is False."""
        if self.root is None or not shared:
            return compute(self.own_root / folder)
        (self.root / folder).parent.mkdir(parents=True, exist_ok=True)
        handle = open(self.root / f"{folder}.lock", "a")
        try:
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | (0 if wait else fcntl.LOCK_NB))
            except BlockingIOError:
                return None
            figures = self._read(folder)
            if figures is not None:
                log(f"{name}: figures of the run in {self.root / folder}")
            else:
                figures = {name: float(value) for name, value in
                           compute(self.root / folder).items()}
                self._result_path(folder).write_text(
                    json.dumps({"key": self.key, "figures": figures}))
            self._link(folder)
            return figures
        finally:
            handle.close()

    def run_all(self, units):
        """Figures of every unit, as a dict of name to figures, in the order given."""
        queue = list(units)
        results = {}
        lock = threading.Lock()
        errors = []

        def worker():
            skipped = 0
            while True:
                with lock:
                    if errors or not queue:
                        return
                    unit = queue.pop(0)
                    # Wait on a held unit only once every unit left is held elsewhere
                    wait = skipped >= len(queue) + 1
                name, folder, compute = unit[:3]
                try:
                    figures = self._try(name, folder, compute, wait, *unit[3:])
                except BaseException as exc:  # noqa: BLE001 - carried to the caller
                    with lock:
                        errors.append(exc)
                    return
                with lock:
                    if figures is None:
                        queue.append(unit)
                        skipped += 1
                    else:
                        results[name] = figures
                        skipped = 0
                if figures is None:
                    time.sleep(1.0)

        threads = [threading.Thread(target=worker) for _ in range(self.workers)]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        if errors:
            raise errors[0]
        return {unit[0]: results[unit[0]] for unit in units}
