"""leakheader-cellkit: parameterised IHP SG13G2 cells for leakage-header temperature sensors."""

__version__ = "0.5.0"  # the only place the version is written (make release tags v<version>)


def cpu_share(parallel_runs: int) -> int:
    """Cores for each of ``parallel_runs`` runs started side by side, so that together they
    start no more processes than the CPUs we may use (at least one each)."""
    return max(1, cpu_count() // max(1, parallel_runs))


def cpu_count() -> int:
    """CPUs this process may run on (its affinity mask, e.g. under ``taskset`` or a CI
    runner's cgroup), not the host's count that ``os.cpu_count()`` gives."""
    import os
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:  # not on Linux
        return os.cpu_count() or 1
