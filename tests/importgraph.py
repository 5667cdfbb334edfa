# ----------------------------------------------------------------------------
# importgraph.py   import graph of a package and its circles
# ----------------------------------------------------------------------------

import ast
from pathlib import Path


class GraphError(Exception):
    pass


# ============================================================================
# modules
# ============================================================================

def modules(root, package):
    """Dotted name -> (path, is_package) of every module of a package."""
    top = Path(root) / package
    if not (top / "__init__.py").is_file():
        raise GraphError(f"{top}: no package (no __init__.py)")
    found = {}
    for path in sorted(top.rglob("*.py")):
        parts = path.relative_to(root).with_suffix("").parts
        if any(not (Path(root).joinpath(*parts[:depth]) / "__init__.py").is_file()
               for depth in range(1, len(parts))):
            continue
        if parts[-1] == "__init__":
            found[".".join(parts[:-1])] = (path, True)
        else:
            found[".".join(parts)] = (path, False)
    return found


# ============================================================================
# edges
# ============================================================================

def _with_parents(name, known):
    """A module and every package above it that the package holds: importing
    a submodule runs each of their __init__ files first."""
    parts = name.split(".")
    return {".".join(parts[:depth]) for depth in range(1, len(parts) + 1)} & set(known)


def imports(name, path, is_package, known):
    """Every module of the package that one module imports, at the top or
    inside a function."""
    try:
        tree = ast.parse(Path(path).read_text(), str(path))
    except (SyntaxError, ValueError) as error:
        raise GraphError(f"{path}: cannot parse ({error})") from None
    here = name if is_package else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                found |= _with_parents(alias.name, known)
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = here.split(".")
                if node.level - 1 >= len(base):
                    raise GraphError(f"{path}:{node.lineno}: relative import beyond the top package")
                base = base[:len(base) - node.level + 1]
                target = ".".join(base + ([node.module] if node.module else []))
            else:
                target = node.module
            found |= _with_parents(target, known)
            for alias in node.names:
                if f"{target}.{alias.name}" in known:
                    found |= _with_parents(f"{target}.{alias.name}", known)
    found.discard(name)
    return found


def graph(root, package):
    known = modules(root, package)
    return {name: imports(name, path, is_package, known) for name, (path, is_package) in known.items()}


# ============================================================================
# circles
# ============================================================================

def circles(edges):
    """Every strongly connected group of more than one module, each sorted,
    found by Tarjan's algorithm."""
    index, low, stack, on_stack, groups = {}, {}, [], set(), []

    def visit(start):
        work = [(start, iter(sorted(edges.get(start, ()))))]
        index[start] = low[start] = len(index)
        stack.append(start)
        on_stack.add(start)
        while work:
            node, targets = work[-1]
            for target in targets:
                if target not in index:
                    index[target] = low[target] = len(index)
                    stack.append(target)
                    on_stack.add(target)
                    work.append((target, iter(sorted(edges.get(target, ())))))
                    break
                if target in on_stack:
                    low[node] = min(low[node], index[target])
            else:
                work.pop()
                if work:
                    low[work[-1][0]] = min(low[work[-1][0]], low[node])
                if low[node] == index[node]:
                    group = []
                    while True:
                        member = stack.pop()
                        on_stack.discard(member)
                        group.append(member)
                        if member == node:
                            break
                    if len(group) > 1:
                        groups.append(sorted(group))

    for node in sorted(edges):
        if node not in index:
            visit(node)
    return sorted(groups)
