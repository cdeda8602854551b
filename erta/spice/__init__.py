"""ngspice in worker processes, with a cache of results."""

from .cache import FORMAT, Cache, CacheError, file_digest, kit_digests
from .ngspice import NgSpice, SpiceError, TimestepTooSmall
from .pool import JobError, Pool, PoolError, core_count

__all__ = [
    "FORMAT",
    "Cache",
    "CacheError",
    "JobError",
    "NgSpice",
    "Pool",
    "PoolError",
    "SpiceError",
    "TimestepTooSmall",
    "core_count",
    "file_digest",
    "kit_digests",
]
