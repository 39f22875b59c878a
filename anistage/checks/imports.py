# ---------------------------------------------------------------------------
# imports.py  Import circles among a package's own modules
# ---------------------------------------------------------------------------

import argparse
import ast
import collections
import sys
from pathlib import Path

PASS, FAIL, ERROR = 0, 1, 2


class ImportsError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Modules and their imports
# ---------------------------------------------------------------------------

def modules(root):
    """{dotted name: file} of every .py file under the package folder root."""
    root = Path(root)
    if not (root / "__init__.py").is_file():
        raise ImportsError(f"{root} is not a package: it holds no __init__.py")
    found = {}
    for path in sorted(root.rglob("*.py")):
        parts = path.relative_to(root.parent).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        found[".".join(parts)] = path
    return found


def _with_parents(name):
    parts = name.split(".")
    return [".".join(parts[:count]) for count in range(1, len(parts) + 1)]


def imported(name, path, known):
    """The modules of known that the module name imports anywhere in its file, a function's body included.

    Importing a.b.c runs a and a.b first, so each package on the way counts as imported too.
    """
    path = Path(path)
    try:
        tree = ast.parse(path.read_text(), filename=str(path))
    except SyntaxError as error:
        raise ImportsError(f"{path}:{error.lineno}: not Python: {error.msg}") from None
    package = name.split(".") if path.name == "__init__.py" else name.split(".")[:-1]
    targets = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                targets.update(_with_parents(alias.name))
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                if node.level > len(package):
                    raise ImportsError(f"{path}:{node.lineno}: a relative import past the top package")
                base = package[:len(package) - node.level + 1] + ([node.module] if node.module else [])
                base = ".".join(base)
            else:
                base = node.module
            targets.update(_with_parents(base))
            targets.update(f"{base}.{alias.name}" for alias in node.names if alias.name != "*")
    return {target for target in targets if target in known and target != name}


def graph(root):
    """{module: modules it imports} of the package at root."""
    found = modules(root)
    return {name: imported(name, path, found) for name, path in found.items()}


# ---------------------------------------------------------------------------
# Circles
# ---------------------------------------------------------------------------

def _components(edges):
    """Strongly connected components by Tarjan's method, each a sorted list."""
    index, low, stack, on_stack, found = {}, {}, [], set(), []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for target in sorted(edges[node]):
            if target not in index:
                visit(target)
                low[node] = min(low[node], low[target])
            elif target in on_stack:
                low[node] = min(low[node], index[target])
        if low[node] == index[node]:
            component = []
            while True:
                member = stack.pop()
                on_stack.discard(member)
                component.append(member)
                if member == node:
                    break
            found.append(sorted(component))

    for node in sorted(edges):
        if node not in index:
            visit(node)
    return found


def circles(edges):
    """One shortest circle through the least-named module of every group of modules that import each other."""
    found = []
    for component in _components(edges):
        if len(component) < 2:
            continue
        members, start = set(component), component[0]
        before = {start: None}
        queue = collections.deque([start])
        while queue:
            node = queue.popleft()
            if start in edges[node]:
                circle = [start]
                while node is not None:
                    circle.append(node)
                    node = before[node]
                found.append(circle[::-1])
                break
            for target in sorted(edges[node] & members):
                if target not in before:
                    before[target] = node
                    queue.append(target)
    return sorted(found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m anistage.checks.imports",
                                     description="Find circles of imports among a package's own modules.")
    parser.add_argument("package", type=Path, help="folder of the package, with its __init__.py")
    args = parser.parse_args(argv)
    try:
        found = circles(graph(args.package))
    except (ImportsError, OSError) as error:
        print(f"imports: {error}", file=sys.stderr)
        return ERROR
    for circle in found:
        print("import circle: " + " -> ".join(circle))
    if not found:
        print(f"no import circle among the modules of {args.package}")
    return FAIL if found else PASS


if __name__ == "__main__":
    sys.exit(main())
