"""Worker processes, each holding one ngspice instance."""

from __future__ import annotations

import multiprocessing
import os
import pickle
import signal
import traceback
from collections import deque
from multiprocessing.connection import wait
from pathlib import Path

from .ngspice import NgSpice

JOB_TEXT_LENGTH = 300


class PoolError(RuntimeError):
    pass


class JobError(RuntimeError):
    """A job's exception that could not be sent back as itself."""

    def __init__(self, type_name, message):
        super().__init__(type_name, message)
        self.type_name = type_name
        self.message = message

    def __str__(self):
        return f"{self.type_name}: {self.message}"


class RemoteTraceback(Exception):
    def __init__(self, text):
        super().__init__(text)
        self.text = text

    def __str__(self):
        return f"\n\"\"\"\n{self.text}\"\"\""


def core_count() -> int:
    return len(os.sched_getaffinity(0))


def _describe(job):
    text = repr(job)
    if len(text) > JOB_TEXT_LENGTH:
        text = text[:JOB_TEXT_LENGTH] + "..."
    return text


def _pack(error):
    text = "".join(traceback.format_exception(error))
    try:
        data = pickle.dumps(error)
        pickle.loads(data)
    except Exception:
        data = None
    return data, type(error).__name__, str(error), text


def _unpack(packed):
    data, type_name, message, text = packed
    try:
        error = pickle.loads(data)
    except Exception:
        error = JobError(type_name, message)
    error.__cause__ = RemoteTraceback(text)
    return error


# Worker process

def _worker_main(connection, folder, spiceinit, environment):
    # Ctrl-C reaches the whole process group, and the parent alone decides
    # what happens to running jobs.
    signal.signal(signal.SIGINT, signal.SIG_IGN)

    try:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        text = Path(spiceinit).read_text()
        (folder / ".spiceinit").write_text(text.rstrip("\n") + "\nset num_threads=1\n")
        os.environ.update(environment)
        os.chdir(folder)
        sim = NgSpice()
    except BaseException as error:
        connection.send(("failed", _pack(error)))
        connection.close()
        return
    connection.send(("ready", os.getpid()))

    while True:
        try:
            message = connection.recv()
        except (EOFError, OSError):
            break
        if message is None:
            break

        # After a ControlledExit the library is unusable, so we say so in the
        # reply and leave, and the pool starts a fresh process in our place.
        number, payload = message
        try:
            function, job = pickle.loads(payload)
            result = function(sim, job)
            reply = pickle.dumps(("done", number, result, sim.dead))
        except BaseException as error:
            reply = pickle.dumps(("error", number, _pack(error), sim.dead))
        connection.send_bytes(reply)
        if sim.dead:
            break

    connection.close()


class _Worker:
    def __init__(self, context, index, folder, spiceinit, environment):
        self.index = index
        self.name = f"w{index}"
        self.job = None
        self.connection, child = context.Pipe()
        self.process = context.Process(
            target=_worker_main,
            args=(child, str(folder), str(spiceinit), environment),
            name=f"erta-spice-{self.name}",
            daemon=True,
        )
        self.process.start()
        child.close()

    def wait_ready(self):
        try:
            state, detail = self.connection.recv()
        except (EOFError, OSError):
            self.process.join()
            raise PoolError(
                f"worker {self.name} exited ({_exit_text(self.process.exitcode)}) "
                "before it was ready"
            ) from None
        if state != "ready":
            _data, type_name, message, _text = detail
            raise PoolError(
                f"worker {self.name} could not start: {type_name}: {message}"
            ) from _unpack(detail)

    def stop(self):
        if self.process.is_alive() and self.job is None:
            try:
                self.connection.send(None)
            except OSError:
                pass
        else:
            self.process.terminate()
        self.process.join()
        self.connection.close()


def _exit_text(code):
    if code is None:
        return "still running"
    if code < 0:
        try:
            return f"killed by {signal.Signals(-code).name}"
        except ValueError:
            return f"killed by signal {-code}"
    return f"exit code {code}"


class Pool:
    def __init__(self, run_root: Path, workers: int, spiceinit: Path,
                 environment: dict[str, str] | None = None):
        if workers < 1:
            raise ValueError(f"a pool needs at least one worker, got {workers}")

        self.run_root = Path(run_root)
        self.spiceinit = Path(spiceinit)
        self.environment = {
            "PDK": "ihp-sg13g2",
            "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"),
            "OMP_NUM_THREADS": "1",
        }
        self.environment.update(environment or {})
        self._context = multiprocessing.get_context("spawn")
        self._workers = []
        self._closed = False

        # Start every worker before waiting, so the libraries load in parallel
        try:
            for index in range(workers):
                self._workers.append(self._start(index))
            for worker in self._workers:
                worker.wait_ready()
        except BaseException:
            self.close()
            raise

    def _start(self, index):
        folder = self.run_root / f"w{index}"
        return _Worker(self._context, index, folder, self.spiceinit, self.environment)

    def _replace(self, worker):
        worker.stop()
        fresh = self._start(worker.index)
        self._workers[worker.index] = fresh
        try:
            fresh.wait_ready()
        except BaseException:
            fresh.stop()
            raise
        return fresh

    def map(self, function, jobs: list, progress=None) -> list:
        """Results in job order; progress(finished, total), when given, is called as each job ends."""
        if self._closed:
            raise PoolError("the pool is closed")

        # Pickle everything first, so a bad job fails before any job runs
        jobs = list(jobs)
        payloads = []
        for number, job in enumerate(jobs):
            try:
                payloads.append(pickle.dumps((function, job)))
            except Exception as error:
                raise PoolError(
                    f"job {number} cannot be sent to a worker: {error}; job: {_describe(job)}"
                ) from error

        results = [None] * len(jobs)
        failures = {}
        waiting = deque(range(len(jobs)))
        busy = {}

        def dispatch(worker):
            if not worker.process.is_alive():
                worker = self._replace(worker)
            number = waiting.popleft()
            try:
                worker.connection.send((number, payloads[number]))
            except OSError as error:
                failures[number] = PoolError(
                    f"could not send job {number} to worker {worker.name}: {error}; "
                    f"job: {_describe(jobs[number])}"
                )
                return
            worker.job = number
            busy[worker.index] = worker

        try:
            for worker in list(self._workers):
                if waiting and not failures:
                    dispatch(worker)

            while busy:
                handles = []
                for worker in busy.values():
                    handles += [worker.connection, worker.process.sentinel]
                ready = wait(handles)

                for worker in list(busy.values()):
                    if worker.connection not in ready and worker.process.sentinel not in ready:
                        continue
                    number = worker.job
                    message, closed = self._receive(worker)
                    if message is None:
                        if not closed and worker.process.sentinel not in ready:
                            continue
                        worker.process.join()
                        failures[number] = PoolError(
                            f"worker {worker.name} died ({_exit_text(worker.process.exitcode)}) "
                            f"while running job {number}: {_describe(jobs[number])}"
                        )
                    elif isinstance(message, Exception):
                        failures[number] = PoolError(
                            f"the answer of worker {worker.name} to job {number} cannot be "
                            f"read: {message}; job: {_describe(jobs[number])}"
                        )
                    else:
                        state, _number, detail, leaving = message
                        if leaving:
                            worker.process.join()
                        if state == "done":
                            results[number] = detail
                        else:
                            error = _unpack(detail)
                            error.add_note(
                                f"raised in job {number} on worker {worker.name}: "
                                f"{_describe(jobs[number])}"
                            )
                            failures[number] = error

                    worker.job = None
                    del busy[worker.index]
                    if progress is not None:
                        progress(len(jobs) - len(waiting) - len(busy), len(jobs))
                    if waiting and not failures:
                        dispatch(worker)

        except BaseException:
            # Running jobs would answer into the next map, so end them here
            for worker in busy.values():
                worker.process.terminate()
                worker.process.join()
            raise

        if failures:
            raise failures[min(failures)]
        return results

    @staticmethod
    def _receive(worker):
        try:
            if not worker.connection.poll():
                return None, False
            data = worker.connection.recv_bytes()
        except (EOFError, OSError):
            return None, True
        try:
            return pickle.loads(data), False
        except Exception as error:
            return error, False

    def close(self):
        if self._closed:
            return
        self._closed = True
        for worker in self._workers:
            worker.stop()

    def __enter__(self):
        return self

    def __exit__(self, *exc_info):
        self.close()
        return False
