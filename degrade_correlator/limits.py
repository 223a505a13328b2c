import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "degrade.limits.toml"


class LimitsError(Exception):
    pass


def arc_bound(path=LIMITS):
    """The specification's bound on a model against ngspice: (percent, picoseconds)."""
    try:
        limits = tomllib.loads(Path(path).read_text())["limits"]
        return float(limits["arc_error_pct"]), float(limits["arc_error_ps"])
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        raise LimitsError(f"cannot read the arc bound from {path}: {error}") from None


def allowed_ps(value_ps, bound):
    percent, picoseconds = bound
    return max(percent / 100.0 * abs(value_ps), picoseconds)

# recovery and removal against direct runs, one class for all such arcs (architecture, Proof)
SKEW_BOUND_PS = 5.0
