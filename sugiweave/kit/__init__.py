from __future__ import annotations

from .base import Kit, Layer, Rule

_KITS = ("ihp-sg13g2",)


def get(name: str) -> Kit:
    if name == "ihp-sg13g2":
        from .ihp_sg13g2 import KIT
        return KIT
    raise ValueError(f"kit: unknown kit {name!r} (known: {', '.join(_KITS)})")


__all__ = ["get", "Kit", "Layer", "Rule"]


def _main(argv) -> int:
    import os
    import sys
    if argv[:1] != ["klayout-path"]:
        print("usage: python3 -m sugiweave.kit klayout-path [KIT]", file=sys.stderr)
        return 2
    kit = get(argv[1] if len(argv) > 1 else "ihp-sg13g2")
    print(os.path.join(kit.root, "libs.tech", "klayout"))
    return 0
