#pragma once

#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

namespace orvts::kit {

struct Device {
    std::string name;
    std::string drain;
    std::string gate;
    std::string source;
    std::string bulk;
    std::string model;    // sky130_fd_pr__pfet_01v8_hvt
    std::string flavour;  // pfet_01v8_hvt
    double w_um = 0;
    double l_um = 0;
    bool is_pmos() const;
};

// a parasitic capacitor of an extracted netlist
struct Capacitor {
    std::string name;
    std::string first;
    std::string second;
    double farads = 0;
};

// a channel-connected group: devices joined through drain and source, rails excluded
struct Stage {
    std::vector<std::size_t> devices;
    std::vector<std::string> inputs;   // gate nets
    std::vector<std::string> outputs;  // nets of the stage read by another stage's gate or a port
};

struct CellNetlist {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Device> devices;
    std::vector<Capacitor> capacitors;
    std::vector<Stage> stages;
    std::string text;  // the .subckt block as read

    std::set<std::string> flavours() const;
    std::map<std::string, std::set<std::pair<double, double>>> geometries() const;
    const Stage& stage_driving(const std::string& net) const;

    // the capacitors joining the net to any other net (F)
    double capacitance_on(const std::string& net) const;
};

bool is_rail(const std::string& net);

CellNetlist parse_subckt(const std::string& text, const std::string& source_name);

// A netlist that Magic's ext2spice wrote for one cell: devices with ad, pd, as and ps, and parasitic capacitors.
// Any other element fails at its line.
CellNetlist read_extracted_netlist(const std::filesystem::path& spice_file, const std::string& cell);

std::map<std::string, CellNetlist> read_netlists(const std::filesystem::path& spice_file,
                                                 const std::vector<std::string>& cells);

}
