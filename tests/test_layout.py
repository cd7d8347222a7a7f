from pathlib import Path

import pytest

from ebpulse.layout import LINE_LIMIT, LayoutError, loops, main, problems, stage_of

ROOT = Path(__file__).resolve().parent.parent


def package(tmp_path, files):
    for name, text in files.items():
        path = tmp_path / "ebpulse" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    for folder in {path.parent for path in (tmp_path / "ebpulse").rglob("*.py")}:
        (folder / "__init__.py").touch()
    return tmp_path


def test_the_package_keeps_its_layout():
    found, modules = problems(ROOT)
    assert found == []
    assert "ebpulse.characterise.__main__" in modules


def test_stages_follow_the_flow():
    assert stage_of("ebpulse.common")[0] < stage_of("ebpulse.kit")[0] == stage_of("ebpulse.conventions")[0]
    order = ["netlists.plain", "simulation.search", "arcs.function", "characterise.tables", "views.sdf", "qa.unseen",
             "design.counter", "budget"]
    positions = [stage_of(f"ebpulse.{name}")[0] for name in order]
    assert positions == sorted(positions) and len(set(positions)) == len(positions)


def test_earlier_and_own_stage_imports_pass(tmp_path):
    root = package(tmp_path, {
        "common.py": "",
        "kit.py": "from ebpulse import common\n",
        "arcs/function.py": "import ebpulse.kit\n",
        "arcs/control.py": "from ebpulse.arcs.function import evaluate\nfrom ebpulse.arcs import function\n",
    })
    assert problems(root)[0] == []


def test_later_stage_import_fails(tmp_path):
    root = package(tmp_path, {
        "views/sdf.py": "from ebpulse.design.mapping import read_netlist\n",
        "design/mapping.py": "",
    })
    found = problems(root)[0]
    assert found == [f"{root / 'ebpulse/views/sdf.py'}:1: ebpulse.views.sdf of stage views imports "
                     "ebpulse.design.mapping of the later stage design"]


def test_import_inside_a_function_counts(tmp_path):
    root = package(tmp_path, {
        "kit.py": "def late():\n    from ebpulse.qa import unseen\n    return unseen\n",
        "qa/unseen.py": "",
    })
    assert len(problems(root)[0]) == 1


def test_module_at_the_limit_passes_and_one_line_more_fails(tmp_path):
    root = package(tmp_path, {"common.py": "x = 1\n" * LINE_LIMIT})
    assert problems(root)[0] == []
    (root / "ebpulse" / "common.py").write_text("x = 1\n" * (LINE_LIMIT + 1))
    assert problems(root)[0] == [f"{root / 'ebpulse/common.py'}: {LINE_LIMIT + 1} lines, more than {LINE_LIMIT}"]


def test_two_modules_importing_each_other_fail(tmp_path):
    root = package(tmp_path, {
        "netlists/subcircuit.py": "from ebpulse.netlists import estimate\n",
        "netlists/estimate.py": "from ebpulse.netlists.subcircuit import ports\n",
    })
    assert problems(root)[0] == [
        "modules that import each other in a loop: ebpulse.netlists.estimate, ebpulse.netlists.subcircuit"
    ]


def test_loop_through_a_third_module_fails(tmp_path):
    root = package(tmp_path, {
        "netlists/plain.py": "from ebpulse.netlists import estimate\n",
        "netlists/estimate.py": "from ebpulse.netlists import extraction\n",
        "netlists/extraction.py": "from ebpulse.netlists import plain\n",
        "netlists/lef.py": "from ebpulse.netlists import plain\n",
    })
    assert problems(root)[0] == [
        "modules that import each other in a loop: ebpulse.netlists.estimate, ebpulse.netlists.extraction, "
        "ebpulse.netlists.plain"
    ]


def test_package_that_imports_its_own_module_in_a_loop_fails(tmp_path):
    root = package(tmp_path, {"arcs/control.py": "from ebpulse.arcs import function\n", "arcs/function.py": ""})
    (root / "ebpulse" / "arcs" / "__init__.py").write_text("from ebpulse.arcs.control import *\n")
    (root / "ebpulse" / "arcs" / "function.py").write_text("import ebpulse.arcs\n")
    assert problems(root)[0] == [
        "modules that import each other in a loop: ebpulse.arcs, ebpulse.arcs.control, ebpulse.arcs.function"
    ]


@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a")])
def test_loops_do_not_depend_on_the_order_of_modules(order):
    edges = {"a": {"b"}, "b": {"a"}, "c": {"c"}}
    graph = {name: edges[name] for name in order}
    assert loops(graph) == [["a", "b"], ["c"]]


def test_chain_without_loop_passes():
    assert loops({"a": {"b"}, "b": {"c"}, "c": set()}) == []


@pytest.mark.parametrize(
    "files, message",
    [
        ({"common.py": "def broken(:\n"}, "cannot be parsed"),
        ({"reports.py": ""}, "ebpulse.reports belongs to no stage"),
        ({"kit.py": "from . import common\n", "common.py": ""}, "a relative import"),
        ({"kit.py": "from ebpulse.nothing import thing\n"}, "ebpulse.nothing is not a module of the package"),
        ({"kit.py": "import ebpulse.nothing\n"}, "ebpulse.nothing is not a module of the package"),
    ],
)
def test_garbled_or_unplaced_module_fails(tmp_path, files, message):
    root = package(tmp_path, files)
    with pytest.raises(LayoutError, match=message):
        problems(root)


def test_missing_package_fails(tmp_path):
    with pytest.raises(LayoutError, match="no package folder"):
        problems(tmp_path)


def test_command_line_exit_status(tmp_path, capsys):
    root = package(tmp_path, {"common.py": "", "kit.py": "from ebpulse.qa import unseen\n", "qa/unseen.py": ""})
    assert main([str(root)]) == 1
    assert "imports ebpulse.qa.unseen of the later stage QA" in capsys.readouterr().err
    (root / "ebpulse" / "kit.py").write_text("from ebpulse import common\n")
    assert main([str(root)]) == 0
    assert capsys.readouterr().out.startswith("ebpulse.layout: 5 modules in 10 stages")
    assert main([str(tmp_path / "nowhere")]) == 1
