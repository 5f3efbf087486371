from functools import lru_cache
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"


class RenderError(Exception):
    pass


@lru_cache(maxsize=None)
def _environment(folder: Path) -> jinja2.Environment:
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(folder),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
        autoescape=False,
    )


def render(template: str, folder: str | Path | None = None, **params) -> str:
    """Render a SPICE template from aucgmc/templates/, or from folder when given.

    The name folder is taken by this call, so no template may use it as a parameter.
    """
    folder = Path(folder).resolve() if folder is not None else TEMPLATES
    environment = _environment(folder)

    try:
        return environment.get_template(template).render(**params)
    except jinja2.TemplateNotFound:
        raise RenderError(f"{template}: no such template in {folder}") from None
    except jinja2.TemplateSyntaxError as error:
        where = f"line {error.lineno}"
        if error.name and error.name != template:
            where = f"{error.name} line {error.lineno}"
        raise RenderError(f"{template}: {where}: {error.message}") from None
    except jinja2.UndefinedError as error:
        raise RenderError(f"{template}: {error.message}") from None


def write(path: str | Path, template: str, folder: str | Path | None = None, **params) -> Path:
    text = render(template, folder, **params)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
