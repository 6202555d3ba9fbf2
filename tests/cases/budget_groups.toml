[[group]]
name = "main pairs"
term = "rectifier"
devices = ["*.xcore.xma*"]

[[group]]
name = "replica pairs"
term = "replica"
devices = ["*.xcore.xmc*"]

# Never reached by xma1, which the first group takes.
[[group]]
name = "whole core"
term = "core"
devices = ["*.xcore.*"]

[[group]]
name = "amplifier"
term = "amplifier"
devices = ["*.xamp.*", "*.xnetwork.*"]

[[group]]
name = "bench"
term = "source"
devices = ["rsource"]
