"""The TOML documents of a signoff configuration, its includes first."""

import pathlib
import tomllib


class ConfigError(ValueError):
    pass


def documents(path, seen=None):
    """The parsed configuration and every file it includes, depth first, each include before its includer."""
    seen = set() if seen is None else seen
    path = pathlib.Path(path)
    if path.resolve() in seen:
        raise ConfigError(f"{path} is included twice")
    seen.add(path.resolve())
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConfigError(f"cannot read the configuration {path}: {error}")
    found = []
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        found += documents(included, seen)
    return found + [data]
