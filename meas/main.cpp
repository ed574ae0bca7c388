// ============================================================================
// main.cpp  swarq-meas entry point
// ============================================================================
#include "cli.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    return run(std::vector<std::string>(argv + 1, argv + argc), std::cout, std::cerr);
}
