"""The kit's SG13_dev PCells, loaded into klayout.db from $PDK_ROOT."""

import os
import shutil
import sys
import tempfile

import klayout.db as db

KIT = "ihp-sg13g2"
LIBRARY = "SG13_dev"


class KitError(RuntimeError):
    pass


def kit_python_dir(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = os.path.join(root, kit, "libs.tech", "klayout", "python")
    if not os.path.isdir(path):
        raise KitError(f"no KLayout Python folder for kit {kit!r} under {root}")
    return path


def load(kit=KIT):
    """Register the SG13_dev library once and return it."""
    library = db.Library.library_by_name(LIBRARY)
    if library is not None:
        return library
    path = kit_python_dir(kit)
    for folder in (path, os.path.join(path, "pycell4klayout-api", "source", "python")):
        if folder not in sys.path:
            sys.path.insert(0, folder)

    # The kit's loader writes preprocessed modules into the temp folder under fixed names and
    # removes them again, so two builds importing at once break each other. It gets a private
    # folder for the import, removed afterwards whether the import worked or not.
    private = tempfile.mkdtemp(prefix="serac-pcells-")
    shared = tempfile.tempdir
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers the library
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)

    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise KitError(f"{LIBRARY} did not register from {path}")
    return library


def new_layout():
    load()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def device(layout, name, **params):
    """A PCell variant of the kit device NAME; parameters are strings such as '0.5u'."""
    load()
    cell = layout.create_cell(name, LIBRARY, {key: str(value) for key, value in params.items()})
    if cell is None:
        raise KitError(f"{LIBRARY} has no PCell {name!r}")
    return cell
