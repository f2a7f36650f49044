"""Model parameters from the run folders of the model bench, by corner and temperature."""

from pathlib import Path

from . import model


def find(folders):
    """{corner: {temperature: Filter}} from every model.json below the run folders.

    A run folder is what `signoff sim CONFIG model --out FOLDER` writes; each corner's
    parameters sit in FOLDER/spec/model/CORNER/model.json.
    """
    models = {}
    for folder in folders:
        paths = sorted(Path(folder).glob("spec/model/*/model.json"))
        if not paths:
            raise ValueError(f"no model.json below {folder}/spec/model")
        for path in paths:
            corner = path.parent.name
            if corner in models:
                raise ValueError(f"corner {corner} is in two run folders")
            models[corner] = model.load(path)
    return models


def at(models, corner, temp):
    try:
        return models[corner][float(temp)]
    except KeyError:
        held = sorted(models.get(corner, {}))
        raise ValueError(f"no model of {corner} at {temp} C (held: {held})") from None
