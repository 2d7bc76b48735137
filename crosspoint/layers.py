# ============================================================================
# layers.py : SG13G2 drawing layers for the generators
# ============================================================================

import os

# ihp-gdsfactory attribute names of the layers the cells use
IHP_NAMES = {
    "Activ":       "Activdrawing",
    "GatPoly":     "GatPolydrawing",
    "Cont":        "Contdrawing",
    "Metal1":      "Metal1drawing",
    "Metal1.pin":  "Metal1pin",
    "Metal1.text": "Metal1text",
    "Via1":        "Via1drawing",
    "Metal2":      "Metal2drawing",
    "pSD":         "pSDdrawing",
    "nSD":         "nSDdrawing",
    "NWell":       "NWelldrawing",
    "prBoundary":  "prBoundaryboundary",
}

# own map, used when ihp-gdsfactory does not load
OWN = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal1.text": (8, 25),
    "Via1":        (19, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "nSD":         (7, 0),
    "NWell":       (31, 0),
    "prBoundary":  (189, 4),
}

_loaded = None


def load():
    """Return (layer map, source, gdsfactory module or None), loading once."""
    global _loaded
    if _loaded is None:
        _loaded = _load()
    return _loaded


def _load():
    # gdsfactory takes the active PDK from $PDK, which names another kit here
    os.environ.pop("PDK", None)
    try:
        import gdsfactory
        from ihp import LAYER, PDK

        PDK.activate()
        layers = {}
        for name, attribute in IHP_NAMES.items():
            entry = getattr(LAYER, attribute)
            layers[name] = (int(entry.layer), int(entry.datatype))
        return layers, "ihp-gdsfactory 2.0.1", gdsfactory
    except Exception as error:
        # any failure to load selects the own map
        return dict(OWN), f"crosspoint layer map (ihp-gdsfactory failed to load: {type(error).__name__})", None
