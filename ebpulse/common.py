import json
import os
import tempfile
from pathlib import Path


def number(value):
    text = f"{value:.10f}"
    return "0.0000000000" if text == "-0.0000000000" else text


def load_json(path, what, error):
    """The JSON object of a file, or error naming the file and what it should hold."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise error(f"missing {what} file: {path}") from None
    except (OSError, UnicodeDecodeError) as problem:
        raise error(f"cannot read {what} file {path}: {problem}") from None
    try:
        content = json.loads(text)
    except json.JSONDecodeError as problem:
        raise error(f"{what} file {path} is not valid JSON: {problem}") from None
    if not isinstance(content, dict):
        raise error(f"{what} file {path} does not hold a JSON object")
    return content


def write_text(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)


def write_atomically(files, error):
    """Write every (path, text) pair, or none of them, raising error when one cannot be written."""
    # Temporary files are created private, so give them the mode a plain open() would.
    mask = os.umask(0)
    os.umask(mask)
    temporaries = []
    replaced = []
    target = None
    try:
        for path, text in files:
            target = path
            path.parent.mkdir(parents=True, exist_ok=True)
            handle = tempfile.NamedTemporaryFile(
                "w", dir=path.parent, prefix=f".{path.name}.", suffix=".partial", delete=False
            )
            temporaries.append((handle.name, path))
            with handle:
                handle.write(text)
            os.chmod(handle.name, 0o666 & ~mask)
        for name, path in temporaries:
            target = path
            os.replace(name, path)
            replaced.append(path)
    except OSError as problem:
        # A file already moved into place would pair with an old or missing partner, so remove it.
        for path in replaced:
            path.unlink(missing_ok=True)
        raise error(f"cannot write {target}: {problem.strerror or problem}") from None
    finally:
        for name, _ in temporaries:
            if os.path.exists(name):
                os.unlink(name)
