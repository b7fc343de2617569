import json
import os
from pathlib import Path

# Every value is read by its rule name from the kit's own table, so none is retyped here.
# Names follow the SG13G2 Layout Rules, sections 5.x, with the dot written as an underscore.
USED = {
    "Act_a": "Min. Activ width",
    "Act_b": "Min. Activ space or notch",
    "Act_c": "Min. Activ drain/source extension",
    "Act_d": "Min. Activ area",
    "Gat_a": "Min. GatPoly width",
    "Gat_b": "Min. GatPoly space or notch",
    "Gat_c": "Min. GatPoly extension over Activ (end cap)",
    "Gat_d": "Min. GatPoly space to Activ",
    "Cnt_a": "Min. and max. Cont width",
    "Cnt_b": "Min. Cont space",
    "Cnt_c": "Min. Activ enclosure of Cont",
    "Cnt_d": "Min. GatPoly enclosure of Cont",
    "Cnt_e": "Min. Cont on GatPoly space to Activ",
    "Cnt_f": "Min. Cont on Activ space to GatPoly",
    "M1_a": "Min. Metal1 width",
    "M1_b": "Min. Metal1 space or notch",
    "M1_c1": "Min. Metal1 endcap enclosure of Cont",
    "M1_d": "Min. Metal1 area",
    "M1_e": "Min. space of Metal1 lines if one is wider than 0.3 um",
    "V1_a": "Min. and max. Via1 width",
    "V1_c": "Min. Metal1 enclosure of Via1",
    "V1_c1": "Min. Metal1 endcap enclosure of Via1",
    "pSD_i": "Min. pSD enclosure of PFET gate",
    "pSD_j": "Min. pSD space to NFET gate",
    "NW_c": "Min. NWell enclosure of P+Activ",
    "NW_d": "Min. NWell space to external N+Activ",
    "grid": "Drawing grid (section 3.1)",
}


class RuleError(ValueError):
    pass


def table_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's rule table cannot be found")
    return Path(root) / "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"


def load(path=None):
    path = Path(path) if path else table_path()
    if not path.is_file():
        raise RuleError(f"rule table {path} is missing")
    try:
        params = json.loads(path.read_text())["techParams"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RuleError(f"rule table {path} cannot be read: {error}") from error
    values = {}
    for name in USED:
        value = params.get(name)
        try:
            values[name] = float(value)
        except (TypeError, ValueError):
            raise RuleError(f"rule {name.replace('_', '.')} is missing from {path}") from None
    return values


def rule_name(key):
    return key if key == "grid" else key.replace("_", ".")


class Rules:
    def __init__(self, path=None):
        self.values = load(path)

    def __getattr__(self, key):
        try:
            return self.__dict__["values"][key]
        except KeyError:
            raise AttributeError(key) from None

    def on_grid(self, value):
        steps = value / self.grid
        return abs(steps - round(steps)) < 1e-6

    def require(self, value, key, what, least=None):
        if not self.on_grid(value):
            raise RuleError(f"grid: {what} = {value:g} um is not a multiple of {self.grid:g} um")
        least = self.values[key] if least is None else least
        if value < least - 1e-9:
            raise RuleError(f"{rule_name(key)}: {what} = {value:g} um is under {least:g} um")


RULES = Rules()
