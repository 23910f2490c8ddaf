"""python -m botrell.requirements pyproject.toml [EXTRA ...]: the third-party packages, one a line"""

import sys
import tomllib


class RequirementsError(ValueError):
    """A project file without the dependency tables asked for."""


def requirements(path, extras=()):
    try:
        with open(path, "rb") as handle:
            project = tomllib.load(handle)["project"]
    except FileNotFoundError:
        raise RequirementsError(f"no {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise RequirementsError(f"{path} is not TOML: {error}") from None
    except KeyError:
        raise RequirementsError(f"{path} has no [project] table") from None

    found = list(project.get("dependencies", []))
    optional = project.get("optional-dependencies", {})
    for extra in extras:
        if extra not in optional:
            raise RequirementsError(f"{path} has no extra {extra!r}")
        found += optional[extra]
    if not found:
        raise RequirementsError(f"{path} names no package")
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python -m botrell.requirements pyproject.toml [EXTRA ...]", file=sys.stderr)
        return 2
    try:
        found = requirements(argv[0], argv[1:])
    except (RequirementsError, OSError) as error:
        print(f"botrell.requirements: {error}", file=sys.stderr)
        return 1
    print("\n".join(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
