# ------------------------------------------------------------------------------
# config_rows.py : rows of a sign-off configuration and its includes
# ------------------------------------------------------------------------------

import pathlib
import tomllib


def read_specs(config):
    """Every [[spec]] row of a configuration and the files it includes, each
    with the key "source" naming the file it came from, included files first."""
    rows, seen = [], set()

    def read(path):
        path = pathlib.Path(path)
        if path in seen:
            return
        seen.add(path)
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        include = data.get("include")
        for item in ([include] if isinstance(include, str) else include or []):
            read(item)
        for spec in data.get("spec", []):
            rows.append({**spec, "source": path})

    read(config)
    return rows
