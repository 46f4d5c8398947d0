# ============================================================================
# cli.py  Command line of kensize
# ============================================================================

import argparse
import sys

from kensize import KensizeError, __version__, agree, cv, loop, mismatch, oppoint, psrr, render

# Each command module gives add_command(commands), which adds its subparser
# with a handler(arguments) default.
COMMANDS = (loop, cv, oppoint, agree, mismatch, psrr, render)


def build_parser():
    parser = argparse.ArgumentParser(prog="kensize", description="Sizing of capless LDO regulators on SKY130.")
    parser.add_argument("--version", action="version", version=f"kensize {__version__}")
    commands = parser.add_subparsers(dest="command", metavar="COMMAND")
    commands.required = True
    for module in COMMANDS:
        module.add_command(commands)
    return parser, commands


def main(argv=None):
    parser, commands = build_parser()
    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments) or 0
    except KensizeError as error:
        print(f"kensize: error: {error}", file=sys.stderr)
        return error.status
