#pragma once

#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "study/admission.h"
#include "study/config.h"

namespace orvts::study {

struct LedgerRow {
    std::string key;
    std::string reason;
};

// the conditions whose library of each method a sign-off configuration names, by method name
using JudgedConditions = std::map<std::string, std::set<std::string>>;

// The corners of signoff/<method>.toml that name a lib, for each method of the study. A method without such a
// file has none; a file that does not parse, or a corner with no name, throws.
JudgedConditions judged_conditions(const Config& config, const std::filesystem::path& root);

// The rows that a run's verdicts need: one orvts:<method>:<condition>:<cell>/<arc> row for each arc that is not
// admitted, with its worst error or the reason that it has no prediction, and a sign-off
// <method>:liberty:<cell>/<condition>/present row for each cell of the study with no admitted arc at a predicted
// condition that sign-off judges. Sign-off refuses a present row of a corner that it does not judge.
std::vector<LedgerRow> ledger_rows(const Config& config, const std::vector<ArcVerdict>& verdicts,
                                   const JudgedConditions& judged);

// true where a pending key belongs to the ledger
bool ledger_key(const std::string& key);

// the condition that a ledger key names
std::string ledger_condition(const std::string& key);

struct LedgerCheck {
    std::vector<std::string> problems;  // a miss with no row, a row with no miss, a row whose figure differs
    std::vector<std::string> not_run;   // ledger rows of conditions that the run did not cover
    std::size_t matched = 0;
};

// compares the ledger rows of signoff/pending with those that the run needs, over the run's conditions
LedgerCheck check_ledger(const std::vector<LedgerRow>& expected, const std::string& pending,
                         const std::vector<std::string>& conditions);

// the pending list with the ledger rows of the run's conditions replaced by the expected ones
std::string update_ledger(const std::vector<LedgerRow>& expected, const std::string& pending,
                          const std::vector<std::string>& conditions);

// orvts ledger: reads the run's admission.csv and signoff/pending; update rewrites the pending list
int ledger_study(const Config& config, const std::filesystem::path& root, bool update);

}
