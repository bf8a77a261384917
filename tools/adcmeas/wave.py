"""Read the tables that ngspice's wrdata writes with wr_vecnames and wr_singlescale."""
import numpy as np


class WaveError(RuntimeError):
    """A simulator output that is missing, garbled or incomplete."""


def read_wrdata(path, need=(), until=None):
    """Return {name: array} from a wrdata table whose first line names the columns.

    The first column is the scale (time). Every name in `need` must be present;
    a missing file, a short or non-numeric row, a NaN or a time that does not
    increase raises WaveError (never a default value). With `until` (seconds,
    the stop time of the deck's tran) a record that ends earlier raises too:
    ngspice still runs wrdata after a transient that stopped ('Timestep too
    small'), and writes the part that it simulated.
    """
    try:
        with open(path) as fh:
            lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    except OSError as exc:
        raise WaveError(f"no simulator table {path}: {exc}") from exc
    if len(lines) < 3:
        raise WaveError(f"{path}: table has {len(lines)} lines")
    names = lines[0].split()
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(names):
            raise WaveError(f"{path}:{k}: {len(parts)} fields, header has {len(names)}")
        try:
            rows.append([float(x) for x in parts])
        except ValueError as exc:
            raise WaveError(f"{path}:{k}: not a number: {ln[:60]}") from exc
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: NaN or infinite value")
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise WaveError(f"{path}: time goes backwards")
    if until is not None and t[-1] < until * (1 - 1e-6):
        raise WaveError(f"{path}: record ends at {t[-1]:.6e} s, the run was to reach {until:.6e} s "
                        "(the simulation stopped early)")
    table = {n.lower(): data[:, i] for i, n in enumerate(names)}
    table["time"] = t
    for n in need:
        if n.lower() not in table:
            raise WaveError(f"{path}: no column {n} (has {', '.join(names)})")
    return table


def rising_edges(t, v, level):
    """Times where v crosses `level` upwards, linearly interpolated."""
    above = v > level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (level - v0) / (v1 - v0) * (t[idx + 1] - t[idx])


def value_at(t, v, when):
    """v at the times `when` (linear interpolation); outside the record raises."""
    when = np.atleast_1d(np.asarray(when, dtype=float))
    if when.size and (when.min() < t[0] or when.max() > t[-1]):
        raise WaveError(f"asked for a value at {when.min():.3e}..{when.max():.3e} s, "
                        f"record covers {t[0]:.3e}..{t[-1]:.3e} s")
    return np.interp(when, t, v)
