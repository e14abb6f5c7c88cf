import math
import numbers
import tomllib
from dataclasses import dataclass, field, fields
from pathlib import Path

COLD_C = -40.0
HOT_C = 105.0
END_KEYS = ("vctrl_v", "vbn_v", "vbp_v", "kn_hz_per_v", "kp_hz_per_v", "r_ohm", "c2_f", "i_int_up_a", "i_int_dn_a",
            "i_prop_up_a", "i_prop_dn_a")
PUMPS = ("int_up", "int_dn", "prop_up", "prop_dn")


class FitError(ValueError):
    pass


@dataclass
class Fit:
    """Loop parameters fitted at one corner and one reference frequency, SI units.

    Signs are as measured on the ring. It speeds up as vbn rises and as vctrl or vbp
    fall, so kn_hz_per_v > 0, kp_hz_per_v < 0, dvbn_dvctrl < 0, dvbp_dvctrl > 0 and the
    tracked gain kv_hz_per_v < 0. Pump currents are magnitudes, named after the pump's
    own inputs: "up" sources into vctrl or vbp and raises it, "dn" sinks and lowers it.
    The PFD's up output (feedback late) drives the pump's dn side, as in qsp_pll.

    search_table_hz maps (band, temperature in C) to the frequency at preset_v, for the
    bands a search visits at the corner's temperature and at -40 C. lock_curves maps
    (band, temperature) to ((vctrl, frequency), ...) points around the lock point, for
    every band the model locks in (the search's answer at the corner's temperature and at
    -40 C), at every temperature the model runs it: the corner's own, or -40 and 105 C
    with any between interpolated linearly in temperature. Points should span from
    preset_v past the lock point by the temperature drift; outside them the end segments
    are extended.

    The scalars hold the corner's own lock point. end_gains maps (band, temperature) to the
    lock point at -40 and at 105 C in the band the model locks in at -40 C: its vctrl, vbn
    and vbp, and the gains, resistance, capacitance and pump currents named as the scalars
    are, each measured at that temperature. The ramp takes kp, R, C2 and the pumps from them,
    linear in temperature between the two. A band with lock curves at both -40 and 105 C
    must have end gains at both.

    pump_charge maps each pump side (PUMPS) to ((width, charge), ...): the net charge of one
    detector event against the difference of the PFD's pulse widths, in increasing width,
    each a magnitude. Empty, the pumps run at their scalar currents however long a pulse is.
    """

    corner: str
    temp_c: float
    fref_hz: float
    divide: int
    lock_band: int
    vctrl_lock_v: float
    vbn_lock_v: float
    vbp_lock_v: float
    f_lock_hz: float
    kn_hz_per_v: float
    kp_hz_per_v: float
    dvbn_dvctrl: float
    dvbp_dvctrl: float
    r_ohm: float
    preset_v: float
    window_v: tuple[float, float]
    i_int_up_a: float
    i_int_dn_a: float
    i_prop_up_a: float
    i_prop_dn_a: float
    c1_f: float
    c2_f: float
    pfd_reset_s: float
    divider_delay_s: float
    search_table_hz: dict[tuple[int, float], float] = field(default_factory=dict)
    lock_curves: dict[tuple[int, float], tuple[tuple[float, float], ...]] = field(default_factory=dict)
    end_gains: dict[tuple[int, float], dict[str, float]] = field(default_factory=dict)
    pump_charge: dict[str, tuple[tuple[float, float], ...]] = field(default_factory=dict)

    def __post_init__(self):
        for name in ("divide", "lock_band"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, numbers.Integral):
                raise FitError(f"{name} must be a whole number")
            setattr(self, name, int(value))
        self.window_v = tuple(float(value) for value in self.window_v)
        self.search_table_hz = {(int(band), float(temp)): float(hz)
                                for (band, temp), hz in self.search_table_hz.items()}
        self.lock_curves = {(int(band), float(temp)): tuple((float(v), float(hz)) for v, hz in points)
                            for (band, temp), points in self.lock_curves.items()}
        for (band, temp), gains in self.end_gains.items():
            if set(gains) != set(END_KEYS):
                extra = sorted(set(gains) - set(END_KEYS)) or sorted(set(END_KEYS) - set(gains))
                raise FitError(f"end gains for band {band} at {temp:g} C have a wrong key set ({extra[0]})")
        self.end_gains = {(int(band), float(temp)): {name: float(gains[name]) for name in END_KEYS}
                          for (band, temp), gains in self.end_gains.items()}
        if self.pump_charge and set(self.pump_charge) != set(PUMPS):
            extra = sorted(set(self.pump_charge) - set(PUMPS)) or sorted(set(PUMPS) - set(self.pump_charge))
            raise FitError(f"pump charge tables have a wrong set of pumps ({extra[0]})")
        self.pump_charge = {name: tuple((float(width), float(charge)) for width, charge in points)
                            for name, points in self.pump_charge.items()}
        self.check()

    @property
    def kv_hz_per_v(self):
        """Tracked gain df/dvctrl with the bias generator's vbn and vbp following vctrl."""
        return self.kn_hz_per_v * self.dvbn_dvctrl + self.kp_hz_per_v * self.dvbp_dvctrl

    @property
    def reference_period_s(self):
        return 1.0 / self.fref_hz

    def gain_at_lock(self, kind, width_s):
        """A pump's charge per unit phase error across zero, in A, from its charge tables:
        (Q(-w) - Q(+w)) / 2w for a feedback edge w early and w late, which is
        (up(w) + dn(w)) / 2w in the tables' magnitudes. kind is "int" or "prop".

        Near lock both PFD outputs run about the reset pulse and both pump sides are on, so a
        small error changes one side's charge at about the held current; a fixed charge per
        event that one side's slope drops (it changes sign with the error) counts here.
        """
        charges = []
        for side in ("up", "dn"):
            points = dict(self.pump_charge.get(f"{kind}_{side}", ()))
            if width_s not in points:
                raise FitError(f"no {kind}_{side} pump charge at {width_s * 1e12:g} ps")
            charges.append(points[width_s])
        return sum(charges) / (2 * width_s)

    @property
    def target_hz(self):
        return self.divide * self.fref_hz

    def search_frequencies(self, temp_c):
        """{band: frequency at preset_v} measured at temp_c."""
        table = {band: hz for (band, temp), hz in self.search_table_hz.items() if temp == float(temp_c)}
        if not table:
            raise FitError(f"{self.corner}: no search table at {temp_c:g} C")
        return table

    def curve(self, band, temp_c):
        """((vctrl, frequency), ...) for band at temp_c, in increasing vctrl."""
        key = (int(band), float(temp_c))
        if key not in self.lock_curves:
            raise FitError(f"{self.corner}: no lock curve for band {band} at {temp_c:g} C")
        return self.lock_curves[key]

    def ends(self, band):
        """{temperature: end gains} for band."""
        found = {temp: gains for (key, temp), gains in self.end_gains.items() if key == int(band)}
        if not found:
            raise FitError(f"{self.corner}: no end gains for band {band}")
        return found

    def check(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, float) and not math.isfinite(value):
                raise FitError(f"{item.name} is not finite")
        positive = ("fref_hz", "f_lock_hz", "r_ohm", "i_int_up_a", "i_int_dn_a", "i_prop_up_a", "i_prop_dn_a",
                    "c1_f", "c2_f")
        for name in positive:
            if getattr(self, name) <= 0:
                raise FitError(f"{name} must be positive")
        for name in ("pfd_reset_s", "divider_delay_s"):
            if getattr(self, name) < 0:
                raise FitError(f"{name} must not be negative")
        if self.divide < 1:
            raise FitError("divide must be at least 1")
        if not 0 <= self.lock_band <= 7:
            raise FitError("lock_band must be 0 to 7")
        low, high = self.window_v
        if not low < high:
            raise FitError("window_v must be (low, high) with low < high")
        for (band, temp), hz in self.search_table_hz.items():
            if not 0 <= band <= 7 or not math.isfinite(hz) or hz <= 0:
                raise FitError(f"search table entry for band {band} at {temp:g} C is invalid")
        for (band, temp), points in self.lock_curves.items():
            voltages = [v for v, _ in points]
            if len(points) < 2:
                raise FitError(f"lock curve for band {band} at {temp:g} C needs at least two points")
            if any(b <= a for a, b in zip(voltages, voltages[1:])):
                raise FitError(f"lock curve for band {band} at {temp:g} C is not in increasing vctrl")
            if any(not math.isfinite(v) or not math.isfinite(hz) or hz <= 0 for v, hz in points):
                raise FitError(f"lock curve for band {band} at {temp:g} C holds an invalid point")
        for (band, temp), gains in self.end_gains.items():
            if not 0 <= band <= 7 or any(not math.isfinite(value) for value in gains.values()):
                raise FitError(f"end gains for band {band} at {temp:g} C are invalid")
            for name in ("r_ohm", "c2_f", "i_int_up_a", "i_int_dn_a", "i_prop_up_a", "i_prop_dn_a"):
                if gains[name] <= 0:
                    raise FitError(f"end gains for band {band} at {temp:g} C: {name} must be positive")
        for name, points in self.pump_charge.items():
            widths = [width for width, _ in points]
            if len(points) < 2:
                raise FitError(f"pump charge table {name} needs at least two points")
            if any(not math.isfinite(value) for point in points for value in point) or widths[0] <= 0:
                raise FitError(f"pump charge table {name} holds an invalid point")
            if any(b <= a for a, b in zip(widths, widths[1:])):
                raise FitError(f"pump charge table {name} is not in increasing width")
            if any(b <= a for a, b in zip((charge for _, charge in points), (charge for _, charge in points[1:]))):
                raise FitError(f"pump charge table {name} does not rise with the width")
        for band, temp in sorted(self.lock_curves):
            if temp != COLD_C or (band, HOT_C) not in self.lock_curves:
                continue
            for end in (COLD_C, HOT_C):
                if (band, end) not in self.end_gains:
                    raise FitError(f"band {band} has lock curves at {COLD_C:g} and {HOT_C:g} C but no end gains "
                                   f"at {end:g} C")

    # TOML

    @classmethod
    def from_toml(cls, path):
        """Read a Fit written by to_toml. A missing, unknown or garbled key raises FitError."""
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise FitError(f"{path}: {error}") from error
        return cls.from_dict(data)

    @classmethod
    def from_dict(cls, data):
        data = dict(data)
        search = data.pop("search", [])
        curves = data.pop("lock_curve", [])
        ends = data.pop("end_gains", [])
        charges = data.pop("pump_charge", [])
        scalars = {item.name for item in fields(cls)} - {"search_table_hz", "lock_curves", "end_gains", "pump_charge"}
        unknown = sorted(set(data) - scalars)
        missing = sorted(scalars - set(data))
        if unknown:
            raise FitError(f"unknown key {unknown[0]}")
        if missing:
            raise FitError(f"missing key {missing[0]}")
        try:
            table = {}
            for entry in search:
                _only(entry, {"band", "temp_c", "f_hz"}, "search")
                table[(entry["band"], entry["temp_c"])] = entry["f_hz"]
            lock = {}
            for entry in curves:
                _only(entry, {"band", "temp_c", "vctrl_v", "f_hz"}, "lock_curve")
                if len(entry["vctrl_v"]) != len(entry["f_hz"]):
                    raise FitError("lock_curve vctrl_v and f_hz differ in length")
                lock[(entry["band"], entry["temp_c"])] = tuple(zip(entry["vctrl_v"], entry["f_hz"]))
            gains = {}
            for entry in ends:
                _only(entry, {"band", "temp_c", *END_KEYS}, "end_gains")
                if any(isinstance(entry[name], bool) or not isinstance(entry[name], (int, float)) for name in END_KEYS):
                    raise FitError(f"bad value: an end_gains entry for band {entry['band']} holds a value that is "
                                   "not a number")
                gains[(entry["band"], entry["temp_c"])] = {name: entry[name] for name in END_KEYS}
            pumps = {}
            for entry in charges:
                _only(entry, {"pump", "width_s", "charge_c"}, "pump_charge")
                if len(entry["width_s"]) != len(entry["charge_c"]):
                    raise FitError("pump_charge width_s and charge_c differ in length")
                if entry["pump"] in pumps:
                    raise FitError(f"pump_charge {entry['pump']} given twice")
                pumps[entry["pump"]] = tuple(zip(entry["width_s"], entry["charge_c"]))
            values = {name: data[name] for name in scalars}
            for name in scalars - {"corner", "divide", "lock_band", "window_v"}:
                values[name] = float(values[name])
            return cls(**values, search_table_hz=table, lock_curves=lock, end_gains=gains, pump_charge=pumps)
        except (TypeError, ValueError) as error:
            if isinstance(error, FitError):
                raise
            raise FitError(f"bad value: {error}") from error

    def to_toml(self, path):
        lines = []
        for item in fields(self):
            if item.name in ("search_table_hz", "lock_curves", "end_gains", "pump_charge"):
                continue
            lines.append(f"{item.name} = {_value(getattr(self, item.name))}")
        for (band, temp), hz in sorted(self.search_table_hz.items()):
            lines += ["", "[[search]]", f"band = {band}", f"temp_c = {_value(temp)}", f"f_hz = {_value(hz)}"]
        for (band, temp), points in sorted(self.lock_curves.items()):
            lines += ["", "[[lock_curve]]", f"band = {band}", f"temp_c = {_value(temp)}",
                      f"vctrl_v = {_value([v for v, _ in points])}", f"f_hz = {_value([hz for _, hz in points])}"]
        for (band, temp), gains in sorted(self.end_gains.items()):
            lines += ["", "[[end_gains]]", f"band = {band}", f"temp_c = {_value(temp)}"]
            lines += [f"{name} = {_value(gains[name])}" for name in END_KEYS]
        for name in PUMPS if self.pump_charge else ():
            points = self.pump_charge[name]
            lines += ["", "[[pump_charge]]", f"pump = {_value(name)}", f"width_s = {_value([w for w, _ in points])}",
                      f"charge_c = {_value([q for _, q in points])}"]
        Path(path).write_text("\n".join(lines) + "\n")


def _only(entry, keys, table):
    if set(entry) != keys:
        extra = sorted(set(entry) - keys) or sorted(keys - set(entry))
        raise FitError(f"{table} entry has a wrong key set ({extra[0]})")


def _value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        raise FitError("no boolean fields")
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return repr(value)
    return "[" + ", ".join(_value(item) for item in value) + "]"
