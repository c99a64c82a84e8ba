#include "spice/digest.h"

#include <openssl/evp.h>

#include <fstream>
#include <memory>

#include "common/error.h"

namespace orvts::spice {

namespace {

using DigestContext = std::unique_ptr<EVP_MD_CTX, decltype(&EVP_MD_CTX_free)>;

DigestContext start_sha256()
{
    DigestContext context(EVP_MD_CTX_new(), &EVP_MD_CTX_free);
    if (!context || EVP_DigestInit_ex(context.get(), EVP_sha256(), nullptr) != 1)
        throw Error("SHA-256: cannot start a digest");
    return context;
}

void update_sha256(EVP_MD_CTX* context, const char* data, std::size_t size)
{
    if (EVP_DigestUpdate(context, data, size) != 1)
        throw Error("SHA-256: digest update failed");
}

std::string finish_sha256(EVP_MD_CTX* context)
{
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned int size = 0;
    if (EVP_DigestFinal_ex(context, digest, &size) != 1)
        throw Error("SHA-256: digest final failed");

    static const char hex[] = "0123456789abcdef";
    std::string text;
    for (unsigned int i = 0; i < size; ++i) {
        text += hex[digest[i] >> 4];
        text += hex[digest[i] & 0x0f];
    }
    return text;
}

}

std::string sha256_file(const std::filesystem::path& file)
{
    std::ifstream in(file, std::ios::binary);
    if (!in)
        throw Error("cannot open " + file.string() + " for SHA-256");

    auto context = start_sha256();
    char buffer[1 << 16];
    while (in.read(buffer, sizeof buffer) || in.gcount() > 0)
        update_sha256(context.get(), buffer, static_cast<std::size_t>(in.gcount()));
    if (in.bad())
        throw Error("read error in " + file.string());
    return finish_sha256(context.get());
}

std::string sha256_text(const std::string& text)
{
    auto context = start_sha256();
    update_sha256(context.get(), text.data(), text.size());
    return finish_sha256(context.get());
}

}
