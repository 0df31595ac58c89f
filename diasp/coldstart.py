"""Cold-start records of the phase-domain model, read from the digital events it dumps."""
import re

# sequencer states as STATUS reports them
STATES = {0: "idle", 1: "preset", 2: "band", 3: "helper", 4: "vctrl", 5: "amplitude", 6: "trim",
          7: "handover", 8: "qualify", 9: "locked", 10: "relock", 15: "fail"}
LOCKED = 9
FAIL = 15
STEPS = (("preset", (1,)), ("band", (2,)), ("helper", (3, 10)), ("reads", (4, 5)), ("trim", (6,)),
         ("qualify", (7, 8)))

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
TIMESCALE = re.compile(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end")
VAR = re.compile(r"\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s+\$end")


class RecordError(ValueError):
    pass


def read_vcd(text):
    """Value changes of one-bit signals: name -> [(time in s, 0, 1 or None for unknown)]."""
    if not isinstance(text, str):
        raise RecordError("a VCD record must be text")
    scale = TIMESCALE.search(text)
    if not scale:
        raise RecordError("no $timescale")
    tick = int(scale.group(1)) * UNITS[scale.group(2)]
    names = {code: name for code, name in VAR.findall(text)}
    if not names or "$enddefinitions" not in text:
        raise RecordError("no signal definitions")
    body = text.split("$enddefinitions", 1)[1]

    # ngspice writes the initial values ahead of the first time stamp
    changes = {name: [] for name in names.values()}
    now = 0.0
    for token in body.split():
        if token.startswith("#"):
            value = int(token[1:])
            if value * tick < now:
                raise RecordError(f"time runs backwards at {token}")
            now = value * tick
        elif token[0] in "01xXzZ" and token[1:] in names:
            level = int(token[0]) if token[0] in "01" else None
            changes[names[token[1:]]].append((now, level))
        elif token not in ("$dumpvars", "$end"):
            raise RecordError(f"unexpected token {token!r}")
    return changes


def signal(record, name):
    if name not in record or not record[name]:
        raise RecordError(f"no record of {name}")
    return record[name]


def value_at(changes, time):
    """The level of a signal at TIME, after the changes at that instant."""
    level = None
    for moment, value in changes:
        if moment > time:
            break
        level = value
    return level


def bus(record, stem, width):
    """Changes of a bus kept as stem3 ... stem0 bits: [(time, value or None)]."""
    bits = [signal(record, f"{stem}{index}") for index in range(width)]
    moments = sorted({moment for changes in bits for moment, _ in changes})
    values = []
    for moment in moments:
        levels = [value_at(changes, moment) for changes in bits]
        value = None if None in levels else sum(level << index for index, level in enumerate(levels))
        if not values or values[-1][1] != value:
            values.append((moment, value))
    return values


def start_time(record):
    """The CTRL write that starts the sequencer."""
    for moment, value in signal(record, "running"):
        if value == 1:
            return moment
    raise RecordError("the sequencer was never started")


def reads(record):
    """STATUS as read over APB: [(time, state, lock, lol, cal_fail, trim_range, retries)]."""
    state = bus(record, "read_state", 4)
    retries = bus(record, "read_retries", 2)
    flags = {name: signal(record, f"read_{name}") for name in ("lock", "lol", "fail", "range")}
    moments = sorted({moment for moment, _ in state} | {moment for moment, _ in retries}
                     | {moment for changes in flags.values() for moment, _ in changes})
    return [(moment, value_at(state, moment), value_at(flags["lock"], moment),
             value_at(flags["lol"], moment), value_at(flags["fail"], moment),
             value_at(flags["range"], moment), value_at(retries, moment)) for moment in moments]


def lock_time(record):
    """Seconds from the start to the first STATUS read with lock set."""
    start = start_time(record)
    for moment, _, lock, *_ in reads(record):
        if moment >= start and lock == 1:
            return moment - start
    raise RecordError("lock was never read over APB")


def steps(record, until=None):
    """Seconds spent in each cold-start step, as read over APB, from the start to UNTIL."""
    start = start_time(record)
    history = [(moment, state) for moment, state, *_ in reads(record)]
    before = [state for moment, state in history if moment <= start]
    after = [(moment, state) for moment, state in history if moment > start]
    if not after:
        raise RecordError("no STATUS read after the start")
    end = after[-1][0] if until is None else start + until
    totals = {name: 0.0 for name, _ in STEPS}
    edges = [(start, before[-1] if before else None)] + after + [(end, None)]
    for (moment, state), (following, _) in zip(edges, edges[1:]):
        if following > end:
            following = end
        for name, codes in STEPS:
            if state in codes and following > moment:
                totals[name] += following - moment
    return totals


FIELDS = ("state", "lock", "lol", "fail", "range", "retries")


def first_read(record, after, wanted):
    """The first STATUS read at or after AFTER whose fields satisfy WANTED: (time, fields).

    A read that already held at AFTER counts at AFTER; (None, None) when no read does."""
    history = reads(record)
    for index, (moment, *values) in enumerate(history):
        following = history[index + 1][0] if index + 1 < len(history) else float("inf")
        if following <= after:
            continue
        fields = dict(zip(FIELDS, values))
        if wanted(fields):
            return max(moment, after), fields
    return None, None


def _lock_read(record):
    try:
        return start_time(record) + lock_time(record)
    except RecordError:
        return None


def judge_lock(record, limit, retries=0):
    """Lock read within LIMIT seconds of the start, after exactly RETRIES band retries."""
    locked = _lock_read(record)
    if locked is None:
        return False, "lock never read"
    fields = dict(zip(FIELDS, reads_at(record, locked)))
    elapsed = locked - start_time(record)
    ok = elapsed < limit and fields["retries"] == retries and fields["fail"] == 0 and fields["lol"] == 0
    return ok, (f"lock read {elapsed * 1e6:.2f} us after the start, {fields['retries']} retries, "
                f"cal_fail {fields['fail']}, lol {fields['lol']}")


def judge_cal_fail(record):
    """CAL_FAIL read with its sticky bit, and lock never read."""
    start = start_time(record)
    moment, _ = first_read(record, start, lambda fields: fields["state"] == FAIL and fields["fail"] == 1)
    locked = _lock_read(record)
    if moment is None:
        return False, "CAL_FAIL never read" + ("" if locked is None else ", lock read instead")
    return locked is None, f"CAL_FAIL read {(moment - start) * 1e6:.2f} us after the start" + (
        "" if locked is None else f", but lock read at {(locked - start) * 1e6:.2f} us")


def judge_trim(record, limit, code):
    """Lock within LIMIT with the trim-range bit read and the pulse code at CODE."""
    ok, detail = judge_lock(record, limit)
    locked = _lock_read(record)
    if locked is None:
        return False, detail
    fields = dict(zip(FIELDS, reads_at(record, locked)))
    pulse = value_at(bus(record, "pw", 4), locked)
    return (ok and fields["range"] == 1 and pulse == code,
            f"{detail}, trim-range {fields['range']}, pw {pulse} (expected {code})")


def judge_flags(record, stop, limit):
    """Lock read before STOP, then lock low and lol high read within LIMIT of it."""
    locked = _lock_read(record)
    if locked is None or locked > stop:
        return False, "lock not read before the stop"
    moment, _ = first_read(record, stop, lambda fields: fields["lock"] == 0 and fields["lol"] == 1)
    if moment is None:
        return False, "lock low and lol high never read after the stop"
    return moment - stop <= limit, f"lock low and lol high read {(moment - stop) * 1e6:.3f} us after the stop"


def reads_at(record, time):
    """STATUS fields in effect at TIME: state, lock, lol, cal_fail, trim range, retries."""
    current = None
    for moment, *values in reads(record):
        if moment > time:
            break
        current = values
    if current is None:
        raise RecordError("no STATUS read by then")
    return current


def judge_no_lock(record):
    """Lock never read, as with a dead sampling pump."""
    locked = _lock_read(record)
    if locked is None:
        return True, "lock never read"
    return False, f"lock read {(locked - start_time(record)) * 1e6:.2f} us after the start"


def both_pumps(record):
    """Times at which fll_en and ss_en are both high."""
    helper, sampling = signal(record, "fll_en"), signal(record, "ss_en")
    moments = sorted({moment for moment, _ in helper} | {moment for moment, _ in sampling})
    return [moment for moment in moments
            if value_at(helper, moment) == 1 and value_at(sampling, moment) == 1]


def reads_follow_states(record):
    """Whether every state read over APB is one the sequencer passed through, in order.

    Reads can skip a state that lasts only a few cycles but never show one out of turn, so a
    read that does shows an output change lost on its way out of the co-simulation."""
    passed = iter([value for _, value in bus(record, "state", 4)])
    return all(value in passed for _, value in bus(record, "read_state", 4))
