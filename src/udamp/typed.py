"""Numbers from the command line that remember how they were typed, so a refusal can quote the
user's own input ("--L 1m") rather than a float udamp made of it ("0.001")."""
from __future__ import annotations

import re

from .layout_checks import InputError, spice_number

# a SPICE number: mantissa, exponent, then a scale suffix with any unit letters after it ('2um', '20fF')
_SI = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?((meg|[tgkmunpfa])[a-z]*)?", re.I)


def _remembering(base: type, name: str) -> type:
    """A subclass of float or int whose values carry `.text`, the characters typed for them."""
    def __new__(cls, value, text: str):
        obj = base.__new__(cls, value)
        obj.text = text
        return obj
    return type(name, (base,), {"__new__": __new__, "__doc__": f"A {base.__name__} with `.text`, as typed."})


Typed = _remembering(float, "Typed")
TypedInt = _remembering(int, "TypedInt")


def si(text: str) -> Typed:
    """'2u' -> 2e-6, '-5u' -> -5e-6, '20fF' -> 2e-14. ValueError on anything else: letters that
    start with no scale suffix ('2x') are refused rather than read as a bare 2."""
    if _SI.fullmatch(text.strip()):
        try:
            return Typed(spice_number(text), text)
        except InputError:
            pass
    raise ValueError(f"{text!r} is not a number (a SPICE suffix is allowed: 2u, 20f, 3.3k, -5u)")


def whole(text: str) -> TypedInt:
    """'4' -> 4, '-3' -> -3; ValueError on '2.5', '4u' or words."""
    if re.fullmatch(r"\s*[-+]?\d+\s*", text):
        return TypedInt(int(text), text)
    raise ValueError(f"{text!r} is not a whole number")


def shown(value: object, scale: float = 1.0, suffix: str = "") -> str:
    """The value as the user typed it, else in the option's own unit: shown(1.5e-6, 1e-6, "u") is
    '1.5u'."""
    text = getattr(value, "text", None)
    if text is not None:
        return text
    return f"{value / scale:g}{suffix}" if isinstance(value, float) else str(value)
