import argparse
import ast
import sys
from pathlib import Path

PACKAGE = "ebpulse"
LINE_LIMIT = 600
# the stages in the order of the flow, each importing only its own and earlier ones
STAGES = (
    ("ground", ("common",)),
    ("kit and conventions", ("kit", "liberty_values", "conventions")),
    ("netlists", ("netlists",)),
    ("simulation", ("simulation",)),
    ("arcs", ("arcs",)),
    ("characterisation", ("characterise",)),
    ("views", ("views",)),
    ("QA", ("qa",)),
    ("design", ("design",)),
    ("top", ("budget", "pending", "layout", "slurm")),
)


class LayoutError(Exception):
    pass


def stage_of(module):
    """The position and name of the stage that holds a module such as ebpulse.arcs.control."""
    parts = module.split(".")
    if parts[0] != PACKAGE:
        raise LayoutError(f"{module} is not a module of {PACKAGE}")
    if len(parts) == 1:
        return 0, STAGES[0][0]
    for position, (name, members) in enumerate(STAGES):
        if parts[1] in members:
            return position, name
    raise LayoutError(f"{module} belongs to no stage; add its folder or module to the stages")


def modules_of(root):
    """Each module of the package below root, by dotted name, with its file."""
    package = Path(root) / PACKAGE
    if not package.is_dir():
        raise LayoutError(f"no package folder {package}")
    found = {}
    for path in sorted(package.rglob("*.py")):
        parts = path.relative_to(root).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        found[".".join(parts)] = path
    return found


def imported(module, path, known):
    """The package's modules that one module imports, each with the line of its import."""
    try:
        tree = ast.parse(path.read_text(), str(path))
    except (SyntaxError, UnicodeDecodeError, ValueError) as error:
        raise LayoutError(f"{path}: cannot be parsed: {error}") from None
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names if alias.name.split(".")[0] == PACKAGE]
            candidates = []
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                raise LayoutError(f"{path}:{node.lineno}: a relative import; name the module from {PACKAGE}")
            if (node.module or "").split(".")[0] != PACKAGE:
                continue
            names = [node.module]
            # a name imported from a package may be one of its modules
            candidates = [f"{node.module}.{alias.name}" for alias in node.names]
        else:
            continue
        for name in names:
            if name not in known:
                raise LayoutError(f"{path}:{node.lineno}: {name} is not a module of the package")
        modules = [name for name in candidates if name in known] or names
        found += [(name, node.lineno) for name in modules if name != PACKAGE]
    return [(name, line) for name, line in found if name != module]


def loops(graph):
    """Every set of modules that import each other in a loop, each as a sorted list."""
    index = {}
    lowest = {}
    stack = []
    on_stack = set()
    found = []

    def visit(node):
        index[node] = lowest[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for other in sorted(graph[node]):
            if other not in index:
                visit(other)
                lowest[node] = min(lowest[node], lowest[other])
            elif other in on_stack:
                lowest[node] = min(lowest[node], index[other])
        if lowest[node] == index[node]:
            members = []
            while True:
                other = stack.pop()
                on_stack.discard(other)
                members.append(other)
                if other == node:
                    break
            if len(members) > 1 or node in graph[node]:
                found.append(sorted(members))

    for node in sorted(graph):
        if node not in index:
            visit(node)
    return sorted(found)


def problems(root, limit=LINE_LIMIT):
    """Everything about the package's layout that breaks its rules, one line each."""
    modules = modules_of(root)
    found = []
    graph = {}
    for module, path in modules.items():
        lines = len(path.read_text().splitlines())
        if lines > limit:
            found.append(f"{path}: {lines} lines, more than {limit}")
        position, stage = stage_of(module)
        graph[module] = set()
        for other, line in imported(module, path, modules):
            graph[module].add(other)
            other_position, other_stage = stage_of(other)
            if other_position > position:
                found.append(f"{path}:{line}: {module} of stage {stage} imports {other} of the later stage {other_stage}")
    for members in loops(graph):
        found.append(f"modules that import each other in a loop: {', '.join(members)}")
    return found, modules


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ebpulse.layout")
    parser.add_argument("root", nargs="?", default=".", help="the folder that holds the package")
    arguments = parser.parse_args(argv)
    try:
        found, modules = problems(arguments.root)
    except (LayoutError, OSError) as error:
        print(f"ebpulse.layout: {error}", file=sys.stderr)
        return 1
    for line in found:
        print(f"ebpulse.layout: {line}", file=sys.stderr)
    if found:
        return 1
    print(f"ebpulse.layout: {len(modules)} modules in {len(STAGES)} stages, none longer than {LINE_LIMIT} lines, "
          "none importing a later stage, no loop")
    return 0


if __name__ == "__main__":
    sys.exit(main())
