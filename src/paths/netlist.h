#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace overdrive::paths {

// The structural Verilog that Yosys writes after mapping: one module of cell instances, every net one bit
struct Connection {
  std::string pin;
  std::string net;  // canonical bit net; "" where the pin is left open
};

struct Instance {
  std::string name;  // as written, without the escape backslash
  std::string cell;
  std::vector<Connection> connections;
  int line = 0;
};

enum class Direction { input, output, inout };

struct Port {
  std::string name;  // one bit: "gated_q[1]" for bit 1 of a bus, "clk" for a scalar
  Direction direction = Direction::input;
};

struct Netlist {
  std::string module;
  std::string source;
  std::vector<Port> ports;  // every bit, in the order of the module header, a bus from its left index
  std::vector<Instance> instances;
  std::vector<std::string> nets;  // every canonical bit net, sorted

  // The canonical name of a bit net: an assign's two sides are one net, named by a port where one of them is a
  // port. The constants are "1'b0" and "1'b1".
  const std::string& canonical(const std::string& bit) const;
  const Instance& instance(const std::string& name) const;  // an unknown name is an error

 private:
  friend Netlist parse_netlist(const std::string& text, const std::string& source, const std::string& top);
  std::map<std::string, std::string> canonical_names_;  // every bit net and constant spelling
};

Netlist parse_netlist(const std::string& text, const std::string& source, const std::string& top);
Netlist read_netlist(const std::filesystem::path& path, const std::string& top);

}  // namespace overdrive::paths
