// Minimal unit-test harness: TEST cases must pass, MISS cases are known misses kept on the list.
#pragma once

#include <cmath>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace check {

struct Case {
    std::string name;
    std::function<void()> body;
    bool listed_miss;
};

std::vector<Case>& cases();

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Registrar {
    Registrar(const char* name, std::function<void()> body, bool listed_miss) {
        cases().push_back({name, std::move(body), listed_miss});
    }
};

inline void fail(const char* file, int line, const std::string& what) {
    std::ostringstream message;
    message << file << ":" << line << ": " << what;
    throw Failure(message.str());
}

}  // namespace check

#define CHECK_CAT2(a, b) a##b
#define CHECK_CAT(a, b) CHECK_CAT2(a, b)

#define CHECK_DEFINE(name, miss)                                                          \
    static void CHECK_CAT(check_case_, name)();                                          \
    static ::check::Registrar CHECK_CAT(check_reg_, name)(#name, CHECK_CAT(check_case_, name), miss); \
    static void CHECK_CAT(check_case_, name)()

#define TEST(name) CHECK_DEFINE(name, false)
// a case that fails today and stays in as a listed miss
#define MISS(name) CHECK_DEFINE(name, true)

#define CHECK(cond) \
    do { if (!(cond)) ::check::fail(__FILE__, __LINE__, "CHECK(" #cond ")"); } while (0)

#define CHECK_NEAR(a, b, tol)                                                              \
    do {                                                                                   \
        double check_a = (a), check_b = (b);                                               \
        if (!(std::fabs(check_a - check_b) <= (tol))) {                                    \
            std::ostringstream check_m;                                                    \
            check_m << #a " = " << check_a << ", expected " << check_b << " +- " << (tol); \
            ::check::fail(__FILE__, __LINE__, check_m.str());                              \
        }                                                                                  \
    } while (0)

#define CHECK_THROWS(expr)                                                           \
    do {                                                                             \
        bool check_threw = false;                                                    \
        try { (void)(expr); } catch (const std::exception&) { check_threw = true; }  \
        if (!check_threw) ::check::fail(__FILE__, __LINE__, #expr " did not throw"); \
    } while (0)
