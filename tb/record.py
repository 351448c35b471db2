# ----------------------------------------------------------------------------
# record.py : measurements on the logic bench's cycle trace
# ----------------------------------------------------------------------------
# A trace holds one dict for each reference edge, with the logic's outputs
# just after the edge and the pins (flag = early or late) as sampled there.


class TraceError(RuntimeError):
    pass


def value(entry, key):
    if key not in entry:
        raise TraceError("trace entry without %s" % key)
    return entry[key]


def first(trace, predicate, start=0, what="event"):
    """Index of the first entry from start on that meets predicate."""
    for index in range(max(start, 0), len(trace)):
        if predicate(trace[index]):
            return index
    raise TraceError("no %s after edge %d" % (what, start))


def rise(trace, key, start=0):
    """Index of the first edge from start on at which key goes from 0 to 1."""
    for index in range(max(start, 1), len(trace)):
        if value(trace[index], key) == 1 and value(trace[index - 1], key) == 0:
            return index
    raise TraceError("%s never rises after edge %d" % (key, start))


def fall(trace, key, start=0):
    for index in range(max(start, 1), len(trace)):
        if value(trace[index], key) == 0 and value(trace[index - 1], key) == 1:
            return index
    raise TraceError("%s never falls after edge %d" % (key, start))


def clean_run_start(samples):
    """First sample (counted from 1) of the clean run that ends the list."""
    if not samples:
        raise TraceError("no flag samples")
    if any(sample not in (0, 1) for sample in samples):
        raise TraceError("flag samples other than 0 and 1")
    if samples[-1]:
        raise TraceError("flags unclean at the last sample")
    start = len(samples)
    while start > 1 and not samples[start - 2]:
        start -= 1
    return start


def cold_start(trace, ready_state, sync_stages, check_cycles=0):
    """Cycles from bias_en asserted to the ready state, and the plant's lock
    time as lock_cycles: edges from the release to the first edge of the
    clean run that declared lock. The flag follows the clean run by the
    synchroniser and check_cycles of the rail check, whose samples must be
    clean too."""
    bias = rise(trace, "bias_en")
    ready = first(trace, lambda entry: value(entry, "state") == ready_state, bias, "ready state")
    lock = first(trace, lambda entry: value(entry, "locked") == 1, bias, "lock")
    if lock > ready:
        raise TraceError("ready before lock")
    releases = [index for index in range(bias + 1, lock)
                if value(trace[index], "div_rst") == 0 and value(trace[index - 1], "div_rst") == 1
                and value(trace[index], "pfd_rst") == 0]
    if not releases:
        raise TraceError("no release of the dividers and PFD before lock")
    release = releases[-1]
    last = lock - sync_stages - check_cycles
    if last <= release:
        raise TraceError("lock too soon after the release")
    samples = [value(trace[release + offset], "flag") for offset in range(1, last - release + 1)]
    lock_cycles = clean_run_start(samples)
    if any(value(trace[index], "flag") for index in range(last + 1, lock - sync_stages + 1)):
        raise TraceError("flags unclean during the rail check")
    return {
        "cycles": ready - bias,
        "lock_cycles": lock_cycles,
        "clean_run": last - release - lock_cycles + 1,
        "bias": bias,
        "release": release,
        "lock": lock,
        "ready": ready,
    }


def states_after(trace, start, stop=None):
    """Distinct states visited between two edges, in order."""
    visited = []
    for entry in trace[start:stop]:
        state = value(entry, "state")
        if not visited or visited[-1] != state:
            visited.append(state)
    return visited


def durations(trace, start, stop=None):
    """(state, cycles) for each stay between two edges."""
    runs = []
    for entry in trace[start:stop]:
        state = value(entry, "state")
        if runs and runs[-1][0] == state:
            runs[-1][1] += 1
        else:
            runs.append([state, 1])
    return [tuple(run) for run in runs]


def monitor_lead(trace, start, decided):
    """Edges from the rise of mon_en after start to the first edge, with
    mon_en still high, at which decided(entry) holds."""
    enabled = rise(trace, "mon_en", start)
    decision = first(trace, lambda entry: value(entry, "mon_en") == 1 and decided(entry), enabled, "decision")
    if any(value(entry, "mon_en") == 0 for entry in trace[enabled:decision]):
        raise TraceError("mon_en fell between its rise at edge %d and the decision" % enabled)
    return decision - enabled
