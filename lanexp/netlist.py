from pathlib import Path

import jinja2

from lanexp.sizing import SizingError


def _format(value):
    return f"{value:.6g}"


def device_sizes(sizing):
    sizes = {}
    for name, device in sizing.devices().items():
        sizes[name] = (f"w={_format(device.total_width)} l={_format(device.length)} "
                       f"nf={device.fingers}")
    return sizes


def render(template_path, sizing, header):
    template_path = Path(template_path)
    try:
        source = template_path.read_text()
    except OSError as error:
        raise SizingError(template_path, "(file)", f"cannot be read: {error.strerror}") from None

    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    capacitor = sizing.capacitor
    values = {
        "header": header,
        "size": device_sizes(sizing),
        "capacitor": f"w={_format(capacitor['width'])} l={_format(capacitor['length'])}",
        "capacitor_units": range(1, capacitor["units"] + 1),
    }
    try:
        text = environment.from_string(source).render(values)
    except jinja2.TemplateSyntaxError as error:
        raise SizingError(template_path, f"line {error.lineno}", error.message) from None
    except jinja2.UndefinedError as error:
        raise SizingError(template_path, "(field)", f"{error.message}, not given by {sizing.path}") from None

    unused = set(values["size"]) - _instances(text)
    if unused:
        raise SizingError(sizing.path, f"fingers.{sorted(unused)[0]}", f"no such device in {template_path}")
    return text


def _instances(text):
    names = set()
    for line in text.splitlines():
        if line[:1].lower() == "x":
            names.add(line.split()[0][1:].lower())
    return names


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(path.suffix + ".tmp")
    temporary.write_text(text)
    temporary.replace(path)
