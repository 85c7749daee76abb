"""Views written from the circuit descriptions and the drawn layout"""

from pathlib import Path


def write_view(folder, name, text):
    path = Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
