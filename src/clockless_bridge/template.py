"""Reader of spec/template.toml, the one source of the cell template's numbers.

Values are held in integer nanometres. A value is a number (um) or an expression of other values and of
the rules of "SG13G2 Layout Rules"; every [[check]] must keep a margin of at least zero over its rule.
Anything that cannot be read, resolved or checked raises TemplateError: nothing is skipped.

    python -m clockless_bridge.template [--file spec/template.toml] [--md spec/template.md]
"""

from __future__ import annotations

import argparse
import ast
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DEFAULT = ROOT / "spec" / "template.toml"

RULE_FIELDS = {"value", "about"}
VALUE_FIELDS = {"value", "source"}
CHECK_FIELDS = {"about", "expr", "rule"}


class TemplateError(Exception):
    """The template cannot be read, or one of its numbers breaks a rule."""


@dataclass(frozen=True)
class Check:
    about: str
    expr: str
    rule: str
    value_nm: int
    rule_nm: int

    @property
    def margin_nm(self) -> int:
        return self.value_nm - self.rule_nm


def _to_nm(x: object, where: str) -> int:
    if isinstance(x, bool) or not isinstance(x, (int, float)):
        raise TemplateError(f"{where}: {x!r} is not a number")
    nm = round(x * 1000)
    if abs(x * 1000 - nm) > 1e-6:
        raise TemplateError(f"{where}: {x} um is not a whole number of nanometres")
    return nm


class Template:
    def __init__(self, path: Path | str = DEFAULT):
        self.path = Path(path)
        if not self.path.is_file():
            raise TemplateError(f"template file not found: {self.path}")
        try:
            data = tomllib.loads(self.path.read_text())
        except tomllib.TOMLDecodeError as e:
            raise TemplateError(f"{self.path}: not valid TOML: {e}") from e
        self._raw: dict[str, object] = {}
        self._about: dict[str, str] = {}
        self.rules: dict[str, int] = {}
        self._cache: dict[str, int] = {}
        self.sections: list[str] = []

        rules = data.pop("rules", None)
        checks = data.pop("check", None)
        if not isinstance(rules, dict) or not rules:
            raise TemplateError(f"{self.path}: no [rules] table")
        if not isinstance(checks, list) or not checks:
            raise TemplateError(f"{self.path}: no [[check]] entries")
        for name, entry in rules.items():
            self._entry_fields(entry, RULE_FIELDS, f"rule {name}")
            self.rules[name] = _to_nm(entry["value"], f"rule {name}")
            self._about[name] = entry["about"]
        if "grid" not in self.rules:
            raise TemplateError(f"{self.path}: the rules lack 'grid' (the drawing grid)")

        for section, table in data.items():
            if not isinstance(table, dict):
                raise TemplateError(f"{self.path}: '{section}' is not a table of values")
            self.sections.append(section)
            for key, entry in table.items():
                name = f"{section}.{key}"
                self._entry_fields(entry, VALUE_FIELDS, name)
                self._raw[name] = entry["value"]
                self._about[name] = entry["source"]

        for name in self._raw:
            v = self.nm(name)
            if v % self.rules["grid"]:
                raise TemplateError(f"{name} = {v / 1000} um is off the {self.rules['grid'] / 1000} um grid")

        self.checks: list[Check] = []
        for i, entry in enumerate(checks):
            self._entry_fields(entry, CHECK_FIELDS, f"check {i + 1}")
            if entry["rule"] not in self.rules:
                raise TemplateError(f"check '{entry['about']}': unknown rule {entry['rule']!r}")
            value = self._eval(entry["expr"], f"check '{entry['about']}'", ())
            self.checks.append(Check(entry["about"], entry["expr"], entry["rule"], value, self.rules[entry["rule"]]))
        broken = [c for c in self.checks if c.margin_nm < 0]
        if broken:
            lines = [f"  {c.about}: {c.expr} = {c.value_nm / 1000} um < {c.rule} {c.rule_nm / 1000} um" for c in broken]
            raise TemplateError(f"{self.path}: {len(broken)} check(s) break their rule:\n" + "\n".join(lines))

    @staticmethod
    def _entry_fields(entry: object, fields: set[str], name: str) -> None:
        if not isinstance(entry, dict):
            raise TemplateError(f"{name}: expected a table like {{value = ..., ...}}, got {entry!r}")
        extra = set(entry) - fields
        missing = fields - set(entry)
        if extra or missing:
            raise TemplateError(f"{name}: garbled entry (unknown {sorted(extra)}, missing {sorted(missing)})")

    # -- values ---------------------------------------------------------------------------------------
    def nm(self, name: str) -> int:
        """A template value or a rule, in nanometres."""
        if name in self.rules:
            return self.rules[name]
        if name not in self._raw:
            raise TemplateError(f"{self.path}: no value '{name}'")
        if name not in self._cache:
            self._cache[name] = self._value(name, ())
        return self._cache[name]

    def um(self, name: str) -> float:
        return self.nm(name) / 1000

    def names(self) -> list[str]:
        return list(self._raw)

    def _value(self, name: str, stack: tuple[str, ...]) -> int:
        if name in stack:
            raise TemplateError(f"{name}: defined in terms of itself ({' -> '.join(stack + (name,))})")
        raw = self._raw[name]
        if isinstance(raw, str):
            return self._eval(raw, name, stack + (name,))
        return _to_nm(raw, name)

    def _eval(self, expr: str, where: str, stack: tuple[str, ...]) -> int:
        try:
            tree = ast.parse(expr, mode="eval")
        except SyntaxError as e:
            raise TemplateError(f"{where}: cannot parse expression {expr!r}") from e

        def ref(node: ast.AST) -> str | None:
            if isinstance(node, ast.Attribute) and isinstance(node.value, ast.Name):
                return f"{node.value.id}.{node.attr}"
            if isinstance(node, ast.Name):
                return node.id
            return None

        def ev(node: ast.AST) -> int:
            if isinstance(node, ast.Expression):
                return ev(node.body)
            name = ref(node)
            if name is not None:
                if name in self.rules:
                    return self.rules[name]
                if name in self._raw:
                    if name not in self._cache:
                        self._cache[name] = self._value(name, stack)
                    return self._cache[name]
                raise TemplateError(f"{where}: unknown name '{name}' in {expr!r}")
            if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
                return -ev(node.operand)
            if isinstance(node, ast.BinOp):
                if isinstance(node.op, (ast.Add, ast.Sub)):
                    a, b = ev(node.left), ev(node.right)
                    return a + b if isinstance(node.op, ast.Add) else a - b
                if isinstance(node.op, ast.Mult):
                    for k, other in ((node.left, node.right), (node.right, node.left)):
                        if isinstance(k, ast.Constant) and type(k.value) is int:
                            return k.value * ev(other)
                    raise TemplateError(f"{where}: a product needs a whole-number factor: {expr!r}")
                if isinstance(node.op, ast.Div):
                    if isinstance(node.right, ast.Constant) and type(node.right.value) is int and node.right.value:
                        a = ev(node.left)
                        if a % node.right.value:
                            raise TemplateError(f"{where}: {expr!r} is not a whole number of nanometres")
                        return a // node.right.value
                    raise TemplateError(f"{where}: a quotient needs a whole-number divisor: {expr!r}")
            raise TemplateError(f"{where}: unsupported expression {expr!r}")

        return ev(tree)

    # -- document ---------------------------------------------------------------------------------------
    def markdown(self) -> str:
        rel = self.path.relative_to(ROOT) if self.path.is_relative_to(ROOT) else self.path
        out = [
            "<!-- Generated by `python -m clockless_bridge.template --md` from "
            f"{rel}; do not edit: edit the toml and run `make spec`. -->",
            "",
            "# Cell template",
            "",
            "Every number of the single-height row and of the double-height shifters, in um, with its source.",
            "Rules are those of \"SG13G2 Layout Rules\" Rev. 0.4 (section in brackets). The generators read",
            "spec/template.toml; this page is written from it.",
            "",
            "## Rules used",
            "",
            "| rule | um | text |",
            "|---|---|---|",
        ]
        for name, v in self.rules.items():
            out.append(f"| {name} | {v / 1000:g} | {self._about[name]} |")
        for section in self.sections:
            out += ["", f"## {section}", "", "| value | um | from |", "|---|---|---|"]
            for name in self._raw:
                if name.startswith(section + "."):
                    raw = self._raw[name]
                    shown = f"{self.um(name):g}" + (f" (= {raw})" if isinstance(raw, str) else "")
                    out.append(f"| {name} | {shown} | {self._about[name]} |")
        out += ["", "## Checks", "", "Each expression is at least its rule; the margin is what is kept.", "",
                "| check | expression | um | rule | rule um | margin um |", "|---|---|---|---|---|---|"]
        for c in self.checks:
            out.append(f"| {c.about} | `{c.expr}` | {c.value_nm / 1000:g} | {c.rule} | {c.rule_nm / 1000:g} | "
                       f"{c.margin_nm / 1000:g} |")
        return "\n".join(out) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--file", default=str(DEFAULT))
    ap.add_argument("--md", help="write the Markdown page here")
    a = ap.parse_args(argv)
    try:
        t = Template(a.file)
    except TemplateError as e:
        print(f"template: {e}", file=sys.stderr)
        return 1
    if a.md:
        Path(a.md).write_text(t.markdown())
    print(f"template: {len(t.names())} values, {len(t.rules)} rules, {len(t.checks)} checks, least margin "
          f"{min(c.margin_nm for c in t.checks) / 1000:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
