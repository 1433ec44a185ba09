"""Markers of a KLayout DRC report database (.lyrdb), counted by rule.

A database that is missing, cut short or lists no rule is an error, never a count of zero. Some
decks (the kit's pin check) list only the rules that found markers, and --listed-only takes an empty
list from them as a clean run.
"""

import argparse
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from . import records


def category_name(text):
    """A rule's name as items give it: KLayout quotes names that hold spaces or punctuation."""
    text = (text or "").strip()
    if len(text) >= 2 and text[0] == text[-1] == "'":
        text = text[1:-1].replace("\\'", "'")
    return text


def markers(path, listed_only=False):
    """({rule: markers} for every rule that the database lists, {rule: description})."""
    path = Path(path)
    if not path.is_file():
        raise records.RecordError(f"{path} is missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise records.RecordError(f"{path} is not a whole report database ({error})") from None
    if root.tag != "report-database":
        raise records.RecordError(f"{path} is not a KLayout report database")
    categories, items = root.find("categories"), root.find("items")
    if categories is None or items is None:
        raise records.RecordError(f"{path} has no list of rules or of markers")

    counts, descriptions = {}, {}
    for category in categories.iter("category"):
        name = category_name(category.findtext("name"))
        if not name:
            raise records.RecordError(f"{path} has a rule with no name")
        counts[name] = 0
        descriptions[name] = (category.findtext("description") or "").strip()
    if not counts and not listed_only:
        raise records.RecordError(f"{path} lists no rule, so the deck checked nothing")

    for item in items.findall("item"):
        name = category_name(item.findtext("category"))
        if name not in counts:
            raise records.RecordError(f"{path} has a marker of the unlisted rule '{name}'")
        multiplicity = (item.findtext("multiplicity") or "1").strip()
        if not multiplicity.isdigit() or int(multiplicity) == 0:
            raise records.RecordError(f"{path}: multiplicity '{multiplicity}' of a {name} marker is not a count")
        counts[name] += int(multiplicity)
    return counts, descriptions


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("database", help="the .lyrdb that the deck wrote")
    parser.add_argument("--listed-only", action="store_true", help="the deck lists only the rules that found markers")
    args = parser.parse_args()

    def summary():
        counts, descriptions = markers(args.database, args.listed_only)
        if not args.listed_only:
            print(f"rules = {len(counts)}")
        print(f"markers = {sum(counts.values())}")
        for name, count in counts.items():
            if count:
                description = descriptions[name] if descriptions[name] and descriptions[name] != name else ""
                print(f"{count:6d}  {name}{'  (' + description + ')' if description else ''}")

    records.main(summary)


if __name__ == "__main__":
    main()
