"""The Dask executor on a real cluster: a `dask scheduler` and two `dask worker` processes on 127.0.0.1 (free
ports, one thread each, no nanny, each process ended by its own id), as the README tells a user to start
them on several machines. INVx1 is characterised through them from an empty cache (its constraint stage has
nothing to run) and compared byte for byte with the process pool's INVx1 from the CI sample's cache, which the
process pool filled; a flop's tables from the CI sample's cache (stages answered wholly from it) likewise."""
from __future__ import annotations

import os
import signal
import socket
import subprocess
import sys
from pathlib import Path

import pytest

from igra.characterize import Characterizer, Options

WORKERS = 2
WAIT_FOR_WORKERS = "120s"    # a cluster not up by then fails the test (never a pass)


def free_port() -> int:
    with socket.socket() as s:
        s.bind(("127.0.0.1", 0))
        return s.getsockname()[1]


def dask(*args: str, folder: Path) -> subprocess.Popen:
    """One `dask` command of the venv Igra runs in, its output to a file of `folder`."""
    log = open(folder / f"{args[0]}-{len(list(folder.iterdir()))}.txt", "w")
    return subprocess.Popen([str(Path(sys.executable).parent / "dask"), *args], stdout=log, stderr=subprocess.STDOUT)


def end(process: subprocess.Popen) -> None:
    """End one process by its id: SIGTERM, then SIGKILL if it has not ended after its shutdown."""
    if process.poll() is None:
        os.kill(process.pid, signal.SIGTERM)
        try:
            process.wait(timeout=30)
        except subprocess.TimeoutExpired:
            os.kill(process.pid, signal.SIGKILL)
            process.wait()


@pytest.fixture(scope="module")
def scheduler(tmp_path_factory):
    """The address of a scheduler with WORKERS single-threaded workers connected."""
    from dask.distributed import Client

    folder = tmp_path_factory.mktemp("dask")
    address = f"tcp://127.0.0.1:{free_port()}"
    processes = [dask("scheduler", "--host", "127.0.0.1", "--port", address.rsplit(":", 1)[1],
                      "--no-dashboard", folder=folder)]
    try:
        processes += [dask("worker", address, "--host", "127.0.0.1", "--nthreads", "1", "--nworkers", "1",
                           "--no-nanny", "--no-dashboard", "--local-directory", str(folder / f"worker-{k}"),
                           "--name", f"igra-{k}", folder=folder) for k in range(WORKERS)]
        with Client(address, timeout=WAIT_FOR_WORKERS) as client:
            client.wait_for_workers(WORKERS, timeout=WAIT_FOR_WORKERS)
            assert sorted(w["name"] for w in client.scheduler_info()["workers"].values()) == ["igra-0", "igra-1"]
        yield address
    finally:
        for p in reversed(processes):
            end(p)
        logs = {p.name: p.read_text() for p in folder.glob("*.txt")}
        assert all(p.returncode is not None for p in processes), logs


def liberty(cells: list[str], work: Path, out: Path, jobs: int, **executor) -> tuple[str, Characterizer]:
    ch = Characterizer(Options(cells=cells, out=out, work=work, jobs=jobs, **executor))
    path, = ch.write(ch.run())
    return path.read_text(), ch


def test_a_cell_measured_on_the_cluster_is_the_process_pools_byte_for_byte(scheduler, library, jobs, tmp_path):
    ci_work = library[0].opts.work
    ours, on_dask = liberty(["INVx1"], tmp_path / "work", tmp_path / "dask", jobs, executor="dask",
                            scheduler=scheduler)
    theirs, in_pool = liberty(["INVx1"], ci_work, tmp_path / "pool", jobs)
    assert on_dask.stats.simulated > 0 == on_dask.stats.cached             # measured on the cluster, from scratch
    assert in_pool.stats.simulated == 0 < in_pool.stats.cached             # the process pool's values, from CI's run
    assert "constraint tables" in on_dask.stages                           # the stage with nothing to run ran
    assert ours == theirs


def test_a_flops_tables_from_the_ci_cache_on_the_cluster_are_the_process_pools(scheduler, library, jobs, tmp_path):
    ci_work = library[0].opts.work
    ours, on_dask = liberty(["DFFHQNx1"], ci_work, tmp_path / "dask", jobs, executor="dask", scheduler=scheduler)
    theirs, in_pool = liberty(["DFFHQNx1"], ci_work, tmp_path / "pool", jobs)
    assert "setup_rising" in ours and "hold_rising" in ours and "min_pulse_width" in ours
    assert on_dask.stats.simulated == in_pool.stats.simulated == 0 < on_dask.stats.cached
    assert ours == theirs
