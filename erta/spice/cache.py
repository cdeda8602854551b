"""Simulation results on disk, keyed by everything that went into them."""

from __future__ import annotations

import hashlib
import json
import os
import re
import tempfile
from pathlib import Path

FORMAT = 1

KIT = "ihp-sg13g2"
KIT_FOLDERS = ("libs.tech/ngspice/models", "libs.tech/ngspice/osdi")
KIT_FILES = ("libs.tech/ngspice/.spiceinit",)
ENTRY_FIELDS = ("key", "format", "values")
KEY_PATTERN = re.compile(r"^[0-9a-f]{64}$")

_digests = {}


class CacheError(RuntimeError):
    pass


def file_digest(path) -> str:
    path = Path(path)
    try:
        status = path.stat()
    except OSError as error:
        raise CacheError(f"cannot read {path}: {error}") from error

    memo = (str(path.resolve()), status.st_size, status.st_mtime_ns)
    if memo in _digests:
        return _digests[memo]

    digest = hashlib.sha256()
    try:
        with open(path, "rb") as stream:
            for block in iter(lambda: stream.read(1 << 20), b""):
                digest.update(block)
    except OSError as error:
        raise CacheError(f"cannot read {path}: {error}") from error

    _digests[memo] = digest.hexdigest()
    return _digests[memo]


def kit_digests(pdk_root: str | Path) -> dict[str, str]:
    pdk_root = Path(pdk_root)
    kit = pdk_root / KIT
    files = []

    for folder in KIT_FOLDERS:
        found = sorted(path for path in (kit / folder).rglob("*") if path.is_file())
        if not found:
            raise CacheError(f"no kit files under {kit / folder}")
        files += found

    for name in KIT_FILES:
        if not (kit / name).is_file():
            raise CacheError(f"kit file {kit / name} is missing")
        files.append(kit / name)

    return {path.relative_to(pdk_root).as_posix(): file_digest(path) for path in files}


class Cache:
    def __init__(self, root: Path):
        self.root = Path(root)

    @staticmethod
    def key(record: dict) -> str:
        try:
            text = json.dumps(record, sort_keys=True, separators=(",", ":"))
        except (TypeError, ValueError) as error:
            raise CacheError(f"cache record is not JSON: {error}") from error
        return hashlib.sha256(text.encode()).hexdigest()

    def path(self, key: str) -> Path:
        if not isinstance(key, str) or not KEY_PATTERN.match(key):
            raise CacheError(f"not a cache key: {key!r}")
        return self.root / key[:2] / f"{key}.json"

    def get(self, key: str) -> dict | None:
        path = self.path(key)
        try:
            text = path.read_text()
        except FileNotFoundError:
            return None
        except OSError as error:
            raise CacheError(f"cache entry {path} cannot be read: {error}") from error

        try:
            entry = json.loads(text, parse_constant=_reject_constant)
        except ValueError as error:
            raise CacheError(f"cache entry {path} is not valid JSON: {error}") from error

        if not isinstance(entry, dict):
            raise CacheError(f"cache entry {path} is not a JSON object")
        missing = [field for field in ENTRY_FIELDS if field not in entry]
        if missing:
            raise CacheError(f"cache entry {path} lacks {', '.join(missing)}")
        if entry["key"] != key:
            raise CacheError(f"cache entry {path} holds key {entry['key']!r}, not {key}")
        if entry["format"] != FORMAT:
            raise CacheError(f"cache entry {path} has format {entry['format']!r}, not {FORMAT}")
        if not isinstance(entry["values"], dict):
            raise CacheError(f"cache entry {path} holds values that are not an object")
        return entry["values"]

    def put(self, key: str, values: dict) -> None:
        path = self.path(key)
        if not isinstance(values, dict):
            raise CacheError(f"cache values for {key} must be a dict, not {type(values).__name__}")

        # NaN and infinity are refused, so a failed measurement is never stored
        try:
            text = json.dumps({"key": key, "format": FORMAT, "values": values},
                              sort_keys=True, allow_nan=False)
        except (TypeError, ValueError) as error:
            raise CacheError(f"cache values for {key} are not JSON: {error}") from error

        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(prefix=f".{key}.", suffix=".tmp", dir=path.parent)
        try:
            os.fchmod(handle, 0o644)
            with os.fdopen(handle, "w") as stream:
                stream.write(text)
            os.replace(temporary, path)
        except BaseException:
            Path(temporary).unlink(missing_ok=True)
            raise


def _reject_constant(name):
    raise ValueError(f"{name} is not allowed")
