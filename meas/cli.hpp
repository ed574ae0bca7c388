// ============================================================================
// cli.hpp  swarq-meas command line
// ============================================================================
#pragma once

#include <ostream>
#include <string>
#include <vector>

// Returns the exit status, 0 on success
int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);
