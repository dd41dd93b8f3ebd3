#!/usr/bin/env python3
"""Write channel/channel.sp, the bench's DQ and DQS channel, from the parameters in channel/rlgc.py."""

import argparse
from pathlib import Path

import rlgc

OUTPUT = Path(__file__).resolve().parent / "channel.sp"
COMMAND = ".venv/bin/python channel/gen_channel.py"


def value(number):
    return f"{number:.6g}"


def loss_subcircuits(name, section):
    lines = [f".subckt {name}_skin a b"]
    nodes = [f"x{k}" for k in range(len(section.skin_r))] + ["b"]
    lines.append(f"rdc a x0 {value(section.rdc)}")
    for k, (r, l) in enumerate(zip(section.skin_r, section.skin_l)):
        lines.append(f"r{k} {nodes[k]} {nodes[k + 1]} {value(r)}")
        lines.append(f"l{k} {nodes[k]} {nodes[k + 1]} {value(l)}")
    lines.append(f".ends {name}_skin")
    lines.append("")
    lines.append(f".subckt {name}_dielectric a vss")
    for k, (r, c) in enumerate(section.dielectric):
        lines.append(f"r{k} a d{k} {value(r)}")
        lines.append(f"c{k} d{k} vss {value(c)}")
    lines.append(f".ends {name}_dielectric")
    lines.append("")
    return lines


def line_elements(suffix, start, end, z0, delay, lumped_l, loss):
    """Ideal segment in two halves around the lumped part, which ends on node c<suffix>."""
    half = value(delay / 2)
    lines = [f"t{suffix}a {start} vss m{suffix} vss z0={value(z0)} td={half} rel=10"]
    if lumped_l:
        lines += [f"l{suffix} m{suffix} n{suffix} {value(lumped_l)}",
                  f"xskin{suffix} n{suffix} c{suffix} {loss}_skin"]
    else:
        lines += [f"xskin{suffix} m{suffix} c{suffix} {loss}_skin"]
    lines += [f"xdielectric{suffix} c{suffix} vss {loss}_dielectric",
              f"t{suffix}b c{suffix} vss {end} vss z0={value(z0)} td={half} rel=10"]
    return lines


def package_subcircuit(section):
    z0, delay = section.segment()
    return ([".subckt channel_package a b vss"] + line_elements("1", "a", "b", z0, delay, 0, "channel_package")
            + [".ends channel_package", ""])


def microstrip_subcircuits(section, channel):
    k, coupling_c = rlgc.coupling(channel, section)
    z0_outer, delay_outer = section.segment(coupling_c)
    z0_middle, delay_middle = section.segment(2 * coupling_c)

    # the uncoupled copy lumps the same capacitance to vss, so that it has the same
    # discontinuity in each section as the coupled line and the same dispersion
    lines = [".subckt channel_microstrip a b vss"]
    lines += line_elements("1", "a", "b", z0_middle, delay_middle, section.lumped_l, "channel_microstrip")
    lines += [f"cx c1 vss {value(2 * coupling_c)}", ".ends channel_microstrip", ""]

    lines += [".subckt channel_microstrip_coupled a1 a2 a3 b1 b2 b3 vss"]
    for line, (z0, delay) in zip("123", ((z0_outer, delay_outer), (z0_middle, delay_middle),
                                         (z0_outer, delay_outer))):
        lines += line_elements(line, f"a{line}", f"b{line}", z0, delay, section.lumped_l, "channel_microstrip")
    lines += [f"k12 l1 l2 {value(k)}",
              f"k23 l2 l3 {value(k)}",
              f"cx12 c1 c2 {value(coupling_c)}",
              f"cx23 c2 c3 {value(coupling_c)}",
              ".ends channel_microstrip_coupled", ""]
    return lines


def top_subcircuits(channel):
    package_sections = channel.package.sections
    microstrip_sections = channel.microstrip.sections
    lines = [".subckt channel_dq near_a1 near_dq near_a2 far_a1 far_dq far_a2 vss"]
    for name in ("a1", "dq", "a2"):
        nodes = [f"near_{name}"] + [f"{name}_p{k}" for k in range(1, package_sections)] + [f"{name}_m0"]
        for k in range(package_sections):
            lines.append(f"xpackage_{name}{k} {nodes[k]} {nodes[k + 1]} vss channel_package")
    for k in range(microstrip_sections):
        ends = [f"{name}_m{k}" for name in ("a1", "dq", "a2")]
        if k + 1 == microstrip_sections:
            starts = ["far_a1", "far_dq", "far_a2"]
        else:
            starts = [f"{name}_m{k + 1}" for name in ("a1", "dq", "a2")]
        lines.append(f"xmicrostrip{k} {' '.join(ends)} {' '.join(starts)} vss channel_microstrip_coupled")
    lines += [".ends channel_dq", ""]

    lines.append(".subckt channel_dqs near far vss")
    nodes = ["near"] + [f"p{k}" for k in range(1, package_sections)] + ["m0"]
    for k in range(package_sections):
        lines.append(f"xpackage{k} {nodes[k]} {nodes[k + 1]} vss channel_package")
    nodes = [f"m{k}" for k in range(microstrip_sections)] + ["far"]
    for k in range(microstrip_sections):
        lines.append(f"xmicrostrip{k} {nodes[k]} {nodes[k + 1]} vss channel_microstrip")
    lines += [".ends channel_dqs", ""]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=str(OUTPUT))
    arguments = parser.parse_args()

    channel = rlgc.CHANNEL
    try:
        package = rlgc.package_section(channel)
        microstrip = rlgc.microstrip_section(channel)
    except ValueError as error:
        raise SystemExit(f"gen_channel: {error}")

    lines = [f"* generated by {COMMAND} from channel/rlgc.py, edit those rather than this file",
             f"* {channel.package.length * 1e3:g} mm package at 45 ohm and {channel.microstrip.length * 1e3:g} mm "
             f"microstrip at 50 ohm, {rlgc.total_delay(channel) * 1e12:.0f} ps",
             f"* coupling kL = {channel.coupling_kl:g}, kC = {channel.coupling_kc:g} to each neighbour of dq",
             ""]
    lines += loss_subcircuits("channel_package", package)
    lines += loss_subcircuits("channel_microstrip", microstrip)
    lines += package_subcircuit(package)
    lines += microstrip_subcircuits(microstrip, channel)
    lines += top_subcircuits(channel)
    Path(arguments.output).write_text("\n".join(lines))
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
