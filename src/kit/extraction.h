#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "kit/netlist.h"

namespace orvts::kit {

struct ExtractionPlan {
    std::string cell;                    // full kit name
    std::filesystem::path layout;        // the kit's .mag
    std::filesystem::path schematic;     // the kit's SPICE netlist holding the cell's .subckt
    std::filesystem::path magicrc;       // the kit's Magic start-up file
    std::filesystem::path netgen_setup;  // the kit's netgen set-up
    std::filesystem::path scripts;       // the project's tcl/ folder
    std::filesystem::path folder;        // receives the layout copy, Magic's files and the netlist
    std::filesystem::path failed;        // where the files of a failed extraction are kept
    std::string magic = "magic";
    std::string netgen = "netgen";
};

// the kit's files for a cell of sky130_fd_sc_hd
ExtractionPlan kit_extraction_plan(const std::filesystem::path& kit_root, const std::string& kit,
                                   const std::string& cell);

// The files that an extraction of the cell leaves in its folder: the layout copy, Magic's .ext, netlist and log,
// the netlist characterised, <cell>.spice, and netgen's report and log.
std::vector<std::string> extraction_files(const std::string& cell);

// Magic's netlist with its devices and capacitors in a fixed order and numbered again. ext2spice writes
// them in an order that changes from run to run, which would change every deck's cache key.
std::string ordered_netlist(const std::string& text, const std::string& source_name);

// netgen's verdict from its report: empty where it has an unqualified "Netlists match uniquely." line, no pin row
// marked **Mismatch**, the final result "Circuits match uniquely." and no "Property errors" line, else the
// reason naming each of these that failed
std::string lvs_problem(const std::string& report);

// Extracts the cell's layout with C only, compares the netlist with the cell's .subckt by netgen, and
// returns the netlist read back. A failure throws and keeps the folder's files under plan.failed.
CellNetlist extract_cell(const ExtractionPlan& plan);

// compares a netlist with the cell's .subckt; throws with netgen's report kept under plan.failed
void compare_with_schematic(const ExtractionPlan& plan, const std::filesystem::path& netlist);

}
